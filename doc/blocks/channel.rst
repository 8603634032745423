Channel model
=============

The 3 mm interposer pair is a bench model in ``benches/lib/channel.spice``. It is not part of the IP, and every lane bench includes the same file. ``channel inp inn outp outn`` is the pair alone, and ``pads p n`` places 150 fF of pad and ESD capacitance from each pad to ground. The kit's bondpad model is empty, so you must instantiate ``pads`` at both ends of the channel yourself.

Each line is a ladder of 20 pi sections. A section holds a skin-effect network in series with the external inductance and splits its capacitance between its two ends. The skin-effect network is a resistor of twice the DC value in parallel with two R-L branches that open at 8 GHz and 30 GHz, so the resistance rises with frequency and the internal inductance falls. A series R-C branch of one tenth of the capacitance carries the dielectric loss, which rises with frequency as a loss tangent does. There is no DC leakage.

Line parameters
---------------

The values are given for one line of 3 mm and sit as ``.param`` lines at the top of the file.

=================  ====================  ===========================================
Parameter          Value                 Per mm
=================  ====================  ===========================================
``ch_r``           25 ohm at DC          8.3 ohm
``ch_l``           0.75 nH external      0.30 nH with 0.16 nH internal added
``ch_c``           0.91 pF               0.30 pF
``ch_g``           22.9 uS at 1 GHz      loss tangent 0.004
``ch_sections``    20
``ch_cpad``        150 fF per pad
=================  ====================  ===========================================

The skin-effect network gives 25.1 ohm at 1 GHz, 26.4 ohm at 5 GHz and 28.7 ohm at 10 GHz. A hand run of a copy of the file with 200 sections differs from the 20-section ladder by 0.014 dB at 20 GHz (5.609 dB against 5.623 dB).

The lines are not coupled. Each line carries odd-mode L and C, so a differential signal sees the right line, while the common mode sees more capacitance and less inductance than a real pair. Use the model for differential figures only. Crosstalk between neighbouring pairs is later work.

Choice of values
----------------

The series resistance was set first. The driver's swing budget assumes 150 ohm per side through the line and the far-end termination, which is 25 ohm per line, inside the 23 to 26 ohm of a realistic 3 mm line. With 50 ohm ports on each side, 25 ohm alone already costs 1.94 dB at DC, so the capacitance has little leverage on the loss at 1 GHz. It was chosen last as an odd-mode value of a fine-pitch pair and trimmed to 0.91 pF to land on 2.00 dB.

Hand runs of the same ac deck with one parameter overridden show the sensitivity at 1 GHz. A change of 1 ohm in ``ch_r`` moves the loss by 0.035 dB (1.930 dB at 24 ohm, 2.070 dB at 26 ohm). A change of 0.1 pF in ``ch_c`` moves it by 0.016 dB (1.985 dB at 0.81 pF, 2.017 dB at 1.01 pF). The line is RC-dominated below about 4 GHz, where ``ch_r`` exceeds the inductive reactance.

Because the element values are divided by ``ch_sections``, the number of ``channel_section`` instances in ``channel_line`` must equal it. The bench counts them and stops if they differ.

Bench
-----

``benches/channel.py`` is the command bench ``channel``. It runs two ngspice decks in ``$SIGNOFF_DIR``. The first finds the DC resistance of one line with a 1 A source, sweeps the pair between 50 ohm ports on each side from 0 Hz to 200 GHz in 50 MHz steps, and sweeps 10 MHz to 10 GHz for the plot. The second drives a differential trapezoid pulse (1 V, 500 ps between its 50 % points, 30 ps edges) from 50 ohm per side into 50 ohm per side, and a step through pads, channel and pads into the same far-end termination.

The insertion loss is ``-20 log10 |S21dd|`` at 1 GHz, with S21dd taken as twice the differential output over the open-circuit source voltage. The pulse error compares the transient with the inverse FFT of the same sweep's voltage transfer times the pulse's analytic spectrum. Its largest difference over the 6 ns transient is divided by the peak of the transient. The routines are in ``rawhide/channel.py`` and their tests in ``tests/test_channel.py``.

To run the bench from the project root, enter::

    signoff sim signoff/phy.toml channel --corner tt

To redraw the figures, enter::

    python3 benches/channel.py --plot doc/img/channel_loss.png --pulse-plot doc/img/channel_pulse.png

Results
-------

All figures come from the bench model, run by ``signoff sim signoff/phy.toml channel --corner tt``. The channel has no process, supply or temperature, so the bench runs once.

===========================  ==========  =================  ==================
Figure                       Value       Row                Limit
===========================  ==========  =================  ==================
``loss_db``                  2.000 dB    channel_loss       1.9 to 2.1 dB
``pulse_error_pct``          0.12 %      channel_pulse      at most 5 %
``dc_resistance_ohm``        25.00 ohm
ngspice CPU, ac deck         0.74 s
ngspice CPU, transient deck  2.70 s
===========================  ==========  =================  ==================

The same run's log sweep gives 1.94 dB at 10 MHz, 3.13 dB at 5 GHz and 4.61 dB at 10 GHz.

.. image:: ../img/channel_loss.png

.. image:: ../img/channel_pulse.png

Step response
-------------

The driver and receiver see the channel with its pads. A 1 V differential step with a 1 ps edge from 50 ohm per side reaches the far-end 100 ohm termination as a fast wavefront followed by an RC tail. The bench prints the times below from the same run, measured from the middle of the source edge.

=========================  ==========
Point                      Time
=========================  ==========
10 %                       27.4 ps
50 %                       34.3 ps
90 %                       75.8 ps
99 %                       147.1 ps
10 to 90 % rise            48.4 ps
Final value                400 mV
=========================  ==========

The 10 % point is the line's flight time of about 29 ps. The final value is the resistive divider of 100 ohm over 250 ohm. The tail settles to 1 % well inside one 500 ps UI, so the channel alone leaves little intersymbol interference at 2 Gb/s. The driver's own edge and output capacitance add to these times.
