.. ==============================================================================
.. prediction.rst
.. Trim prediction against the trim search
.. ==============================================================================

Trim prediction
===============

1. Design
---------

The trim is made once at 27 C and 1.2 V. The tool names the latch code of a
process corner or a mismatch sample before any search, and the trim bench sets
the trimmed code from it (haavo/predict.py, ``python3 -m haavo predict``).

* A process corner is predicted from the tables of the corner at 27 C, the
  sizes of build/design/amplifier.json and the stage model of
  doc/reports/model.rst. No circuit is simulated. At each code the stage is
  solved from the mid level outwards, and a level latches where the output
  resistance, the load's Rout in parallel with the cross pair's -RN
  (Equation 3 of the paper on negative resistance with self-cascode
  transistors, Section 2), is zero or negative. The search starts at the
  sizing step's latch code of the process.
* A mismatch sample adds one DC operating point of the netlist under test,
  at 27 C, 1.2 V, code 63 and the mid level, with the sample's own draws.
  Code 63 turns every bit on, so each group of DAC units carries current. The
  deck prints every node voltage and each transistor's terminal current. Each
  merged element of the stage then gets the threshold shift at which the
  table's current at the measured voltages equals the measured current, and
  the stage model with those shifts gives the latch code. Sizes come from the
  design file. The netlist gives only which nets each transistor joins, and
  an extracted node counts for the net named before its double underscore.

The predicted best code is the predicted latch code less one, and the trimmed
code is the predicted best code less the guard of 2. The trim bench then
searches no more than four codes either side of the predicted latch code for
the true one, prints the codes and the code error, and measures every row at
the trimmed code. A search that finds no edge within the four codes prints the
miss, fails the gain figures, and prints no code error.

The code error is printed under two names, which are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - code_error_signed_lsb
     - Predicted best code less the best code found
   * - code_error_lsb
     - Size of code_error_signed_lsb, held to at most 1 by the rows
       trim_prediction and trim_prediction_mismatch

The PSP model prints the terminal current at whichever terminal works as the
drain, in the sense of an NMOS, so only its size is read, and the terminal
voltages give its direction. The operating point starts from the model's own
nominal solution by ``.nodeset``, which adds no device, so the sample draws
the same mismatch as in the search decks.

2. Schematic study
------------------

The prediction was compared with the trim search on the schematic netlist
(build/netlist/amplifier.spice) at the three processes, on 60 fixed-seed
samples each (seeds 1 to 60), at 27 C and 1.2 V:

::

   python3 benches/prediction_study.py --seeds 1-60 --workers 5 \
       --dir /tmp/study/sch --out /tmp/study/schematic_60.csv

The search starts at the predicted latch code and widens to the whole range
where the edge lies beyond four codes, so the found code never depends on the
prediction. None of these samples was used to tune the model or the
prediction, and nothing in either was changed after the run. The results are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Process
     - Samples
     - Within 1 LSB
     - Exact
     - Error -1
     - Found latch codes
   * - tt
     - 60
     - 60
     - 52
     - 8
     - 13 to 49
   * - ss
     - 60
     - 60
     - 56
     - 4
     - 10 to 47
   * - ff
     - 60
     - 60
     - 54
     - 6
     - 15 to 50

No sample missed by more than one LSB, and no error was positive. The samples
one code low were tt seeds 12, 21, 23, 42, 45, 47, 50 and 56, ss seeds 28, 44,
45 and 50, and ff seeds 7, 19, 25, 45, 49 and 54. The nominal corners were
predicted exactly (31, 28 and 33 at tt, ss and ff).

3. Extracted netlist
--------------------

The clean-clone sign-off run at 3c9adda ran the trim bench on the extracted
netlist (Magic, rc) at the three corners and on the 20 samples at tt (seeds 1
to 20), each with the bench's own prediction and its search of four codes
either side. Every run printed its code error. That bench printed the signed
error as code_error_lsb, before the name was given to its size, and the error
is given signed here. The corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Predicted latch
     - Found latch
     - Code error
     - Prediction time
   * - tt
     - 31
     - 31
     - 0
     - 2.1 s
   * - ss_hot
     - 28
     - 29
     - -1
     - 2.5 s
   * - ff_cold
     - 33
     - 33
     - 0
     - 1.4 s

All 20 samples were within one LSB, 10 of them exactly. The other 10 were
one code low (seeds 1, 3, 5, 8, 9, 11, 15, 17, 19 and 20), as was the ss_hot
corner. The found latch codes of the samples ran from 19 to 45, and the
predictions took 4.2 to 16.6 s with the operating point, while seven runs shared
the machine's cores.

The same extracted netlist was run outside CI at tt on seeds 21 to 51, on one
core, with the search widened to the whole range where the edge lay beyond
four codes (``benches/prediction_study.py --netlist NETLIST --process tt
--seeds 21-60``, stopped after seed 51 to free the core for CI, so seeds 52
to 60 were not run). All 31 samples were within one LSB, 17 of them exactly.
The other 14 were one code low (seeds 23, 26, 28, 30, 31, 32, 39, 41, 42, 43,
46, 48, 49 and 51), and the found latch codes ran from 22 to 44. The study
was first started on seeds 21 to 60, and its runs of seeds 35 to 60 failed
while the bench template was being changed; they were run again, and those
failures are not counted.


4. Where the model and the simulation part
------------------------------------------

Every error seen is 0 or -1, so the prediction never sits above the search.
The model's stage with the shifts of one operating point reproduces the
schematic's nominal latch code at each process, and a sample without mismatch
reads as shifts below 0.1 mV (tests/test_predict.py). On the schematic at tt,
seed 3, the inferred shifts of the devices that set the latch agree with the
drawn threshold mismatch within 0.05 mV (cross_p -1.199 mV against -1.197 mV,
load_lower_p +1.204 mV against +1.252 mV). A threshold shift is one number a
device, read at code 63, so the width and mobility mismatch of a device are
folded into it. For the 0.3 um common-mode sense devices, where width mismatch
is large, the inferred shift even has the other sign (cm_sense_n_n -1.67 mV
against +2.13 mV drawn), with no effect on the latch code seen.

The extracted netlist gives the error of -1 more often (24 of 51 samples at tt
and the ss_hot corner, against 18 of 180 samples on the schematic). Its nominal ss corner latches one
code above the schematic's, so the wiring moves the latch by a part of a code
that the model, which leaves the wiring out, does not see. Which part of the
extraction does it was not found.

The rows trim_prediction and trim_prediction_mismatch hold the size of the
error, so a prediction two codes low fails them as one two codes high does.
This report gives every error with its sign, and lists every one that is not
zero.

5. Cost
-------

The prediction replaces the search of the whole range. Both were timed on one
core (``taskset -c 7``) on the extracted netlist of a sign-off run at tt, at
27 C and 1.2 V, while other jobs ran on the remaining cores. The predictions and
the two operating points were timed by ``benches/prediction_cost.py --netlist
NETLIST`` and the searches by ``benches/trim.py --netlist NETLIST --process tt
--temp 27 --vdd 1.2 --search-only`` (with ``--no-predict`` for the whole range,
and ``--seed 1`` for the sample). The times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - First run
     - Second run
   * - Corner prediction, tt
     - 1.6 s
     - 2.7 s
   * - Sample prediction, tt seed 1, operating point included
     - 4.7 s
     - 7.9 s
   * - Operating point alone, from the model's ``.nodeset``
     - 2.4 s
     - 2.9 s
   * - Operating point alone, by source stepping
     - 11.1 s
     - 10.0 s
   * - Search of the whole range, tt (9 codes)
     - 365 s
     -
   * - Search of the whole range, tt seed 1 (8 codes)
     - 225 s
     -
   * - Bench's search around the prediction, tt seed 1 (3 codes)
     - 84 s
     -

The second run was made while a CI run loaded the other seven cores. Taking
the slower figures, the corner prediction is 135 times cheaper than the search
that it replaces and the sample's 28 times, with the same latch code at tt and
a code error of -1 at seed 1. The bench still confirms the edge with two or
three codes around the prediction, which is what makes the code error known.
