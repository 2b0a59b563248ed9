.. ==============================================================================
.. first_cut.rst
.. First-cut amplifier: gain over swing and latch-code drift
.. ==============================================================================

First cut of the amplifier
==========================

1. Design
---------

The first cut is the folded stage of the architecture with hand sizes. A PMOS
input pair is folded into node X of each NMOS self-cascode load, PMOS
self-cascode top sources feed the outputs, and a PMOS cross-coupled pair at X
cancels the conductance there. Its tail current is set by a 6-bit binary DAC
of repeated unit sources with PMOS switches, and a base current of 40 units.
The DAC is referred to a plain mirror of ibias. The tracking bias from a
replica of the lower load device is not built yet. The common mode is sensed
by NMOS and PMOS common-source devices with their gates at the outputs, which
draw no DC current from them.

The sizes and the reason for each are in design/amplifier.toml. The netlist
(122 devices) is written by `python3 -m haavo views` and the layout (69.4 um by
81.0 um) by `python3 -m haavo layout`.

2. Method
---------

Every figure below was printed by the trim bench, benches/trim.py, on the
schematic netlist build/netlist/amplifier.spice unless a row says otherwise.
The bench trims once at 27 C and 1.2 V at the corner's process: it finds the
latch code by search, takes the best code (latch code minus one) in place of
the prediction, and sets the trimmed code two codes below it. It then holds
seven output levels from 0.3 to 0.9 V at the corner's own supply and
temperature, with the input common mode at 0.35 V and 1 pF on each output.

The commands are listed in the following table. NETLIST stands for
build/netlist/amplifier.spice.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - tt
     - ``python3 benches/trim.py --netlist NETLIST --process tt --temp 27 --vdd 1.2``
   * - ss_hot
     - ``python3 benches/trim.py --netlist NETLIST --process ss --temp 125 --vdd 1.14``
   * - ff_cold
     - ``python3 benches/trim.py --netlist NETLIST --process ff --temp -40 --vdd 1.26``
   * - latch code at T
     - ``python3 benches/trim.py --netlist NETLIST --process tt --temp T --vdd 1.2 --trim-temp T --search-only``

3. Gain over swing at ss_hot
----------------------------

Design-review finding 1 asks for the open-loop gain at the 0.3/0.9 V level at
ss_hot. The gain at each level is listed in the following table, at the code
trimmed at 27 C for each process and held.

.. list-table::
   :header-rows: 1

   * - outp (V)
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
   * - tt, code 29 (dB)
     - 55.6
     - 61.6
     - 67.3
     - 70.3
     - 67.3
     - 61.6
     - 55.6
   * - ss_hot, code 10 (dB)
     - 40.0
     - 47.3
     - 48.8
     - 49.3
     - 48.8
     - 47.3
     - 40.0

At ss_hot the gain at the 0.3/0.9 V level is 40.0 dB against 54 dB, and the
mid-output gain is 49.3 dB against 60 dB. Both output devices sit near their
saturation voltage at the ends of the swing at 1.14 V, so the top source's
conductance rises at 0.9 V and the load's at 0.3 V. The trim holds a code found
at 27 C, and the latch code at the ss process rises with temperature, so the
held code leaves more of the load's conductance uncancelled when hot. The
output resistance at ss_hot falls from 8.2 Mohm at mid-output to 2.8 Mohm at
0.3/0.9 V.

4. Latch-code drift
-------------------

Design-review finding 2 asks for the latch code at -40, 27 and 125 C at tt and
1.2 V. The codes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - -40
     - 27
     - 125
   * - Latch code at tt
     - 18
     - 32
     - 44

The latch code moves 26 codes from -40 to 125 C. A code trimmed at 27 C (29 at
tt) latches below about 13 C by linear interpolation, and at ff_cold the code trimmed at 27 C (52)
latches from 0.4 to 0.8 V (output resistance down to -40 Mohm). At the ss
process the latch code at 27 C is 13, and at the ff process 55, so the best
codes of the three processes (12 to 54) lie in the range of 64 codes with 12
and 9 codes to spare at the ends. The tracking bias must remove most of the temperature drift before the
rows can hold over corners.

5. Figures at the three corners
-------------------------------

The figures of the trim bench are listed in the following table. The column
"extracted" is the sign-off run of `make test` (signoff run
signoff/amplifier.toml, Magic extraction with parasitics "rc").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - tt, extracted
   * - latch / trimmed code
     - 32 / 29
     - 13 / 10
     - 55 / 52
     - 32 / 29
   * - gain_mid_db
     - 70.3
     - 49.3
     - latched
     - 69.1
   * - gain_swing_db
     - 55.6
     - 40.0
     - latched
     - 55.3
   * - rout_min_mohm
     - 12.0
     - 2.84
     - -40.2
     - 11.6
   * - ugf_mhz
     - 14.3
     - 10.2
     - latched
     - 13.6
   * - phase_margin_deg
     - 62.7
     - 67.0
     - latched
     - 62.1
   * - supply_ua
     - 49.0
     - 39.5
     - 63.8
     - 48.9
   * - cm_error_mv
     - 11.3
     - 12.5
     - 24.8
     - 11.2

In the sign-off run, 18 of 20 mismatch samples at tt met 60 dB at mid-output
(67.7 to 71.3 dB), and the other two missed vocm by 26 to 27 mV at the ends of
the swing, which fails their gain figures.

6. Bench run time
-----------------

One whole trim-bench run on the extracted netlist at tt took 151 s on an
otherwise idle core of this machine:
``python3 benches/trim.py --netlist build/signoff/amplifier/netlists/amplifier.spice --process tt --temp 27 --vdd 1.2``.
It solved the schematic's latch code first (about 8 s), then three codes and
the measurement on the extracted netlist. Each operating point of the
extracted netlist takes about 4.7 s of source stepping, so a code that holds at
all seven levels costs about 33 s. The whole sign-off run, with 23 runs of the
bench on eight cores, took 14 minutes of its 15. On two cores
(``taskset -c 0,1 .ci/run`` on a clean clone, with an empty HOME) the whole CI
run took 27 minutes, 26 of them in the spec check, and the run of the bench at
tt there took 105 s.

7. Open items
-------------

The following are not met by the first cut and stand in signoff/pending: the
gain rows and the latch row at ss_hot and ff_cold, the common-mode error of two
mismatch samples, and the common-mode loop's phase margin (0 to 12 degrees in
the review of doc/design_review.rst, case 16). They are the subject of the
sizing step, with the DAC's tracking bias first.
