* Deskew line

.include deskew/parts.spice

.subckt deskew ckp ckn c0 c1 c2 c3 c4 c5 c6 en clke clko vdd vss

* Select drivers
* Each code bit is buffered inside the line, because the 64 weight's PMOS gates took 1.3 ns to settle
* at ss_hot behind the 0.5 um inverter of the first line.
xsel0 c0 c0b vdd vss deskew_inverter wn=0.5u wp=1u    ; PMOS gates of 1 unit in each chain
xsel1 c1 c1b vdd vss deskew_inverter wn=0.5u wp=1u    ; PMOS gates of 2 units
xsel2 c2 c2b vdd vss deskew_inverter wn=0.5u wp=1u    ; PMOS gates of 4 units
xsel3 c3 c3b vdd vss deskew_inverter wn=0.5u wp=1u    ; PMOS gates of 8 units
xsel4 c4 c4b vdd vss deskew_inverter wn=0.8u wp=1.6u  ; PMOS gates of 16 units
xsel5 c5 c5b vdd vss deskew_inverter wn=1.5u wp=3u    ; PMOS gates of 32 units
xsel6 c6 c6b vdd vss deskew_inverter wn=3u wp=6u      ; PMOS gates of 64 units, about 90 fF
xdrv0 c0b c0d vdd vss deskew_inverter wn=0.5u wp=1u   ; NMOS gates of 1 unit in each chain
xdrv1 c1b c1d vdd vss deskew_inverter wn=0.5u wp=1u   ; NMOS gates of 2 units
xdrv2 c2b c2d vdd vss deskew_inverter wn=0.5u wp=1u   ; NMOS gates of 4 units
xdrv3 c3b c3d vdd vss deskew_inverter wn=0.5u wp=1u   ; NMOS gates of 8 units
xdrv4 c4b c4d vdd vss deskew_inverter wn=0.5u wp=1u   ; NMOS gates of 16 units
xdrv5 c5b c5d vdd vss deskew_inverter wn=1u wp=2u     ; NMOS gates of 32 units
xdrv6 c6b c6d vdd vss deskew_inverter wn=2u wp=4u     ; NMOS gates of 64 units, about 60 fF

* Even and odd chains
xeven ckp en c0d c1d c2d c3d c4d c5d c6d c0b c1b c2b c3b c4b c5b c6b clke vdd vss deskew_chain
xodd ckn en c0d c1d c2d c3d c4d c5d c6d c0b c1b c2b c3b c4b c5b c6b clko vdd vss deskew_chain

.ends deskew
