* Deskew line

.include deskew/parts.spice

.subckt deskew ckp ckn c0 c1 c2 c3 c4 c5 c6 en clke clko vdd vss

* Select complements
xsel0 c0 c0b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 2 units
xsel1 c1 c1b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 4 units
xsel2 c2 c2b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 8 units
xsel3 c3 c3b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 16 units
xsel4 c4 c4b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 32 units
xsel5 c5 c5b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 64 units
xsel6 c6 c6b vdd vss deskew_inverter wn=0.5u wp=1u  ; static select, PMOS gates of 128 units

* Even and odd chains
xeven ckp en c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b clke vdd vss deskew_chain
xodd ckn en c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b clko vdd vss deskew_chain

.ends deskew
