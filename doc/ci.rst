=======
CI time
=======

CI runs ``.ci/run`` in a clean clone with an empty HOME. Each issue that adds a
bench or a cell measures the whole run once on two cores, with
``taskset -c 0,1 bash .ci/run``, and records it here.

.. list-table::
   :header-rows: 1

   * - Date
     - Commit
     - What CI held
     - Wall time on two cores
   * - 2026-12-22
     - 2d19b30
     - five reference cells through DRC, LVS and extraction, the pair bench
       at 40 samples and the mirror bench at five corners, 31 own tests
     - 77 s
   * - 2026-12-22
     - d053bc1
     - nine reference cells through DRC, LVS and extraction, the pair and
       hold switch benches at 40 samples, the mirror bench at five corners,
       the injection, feedback and hold switch benches at five corners and
       both supplies, three planted faults, the layout check and 162 own
       tests
     - 275 s
   * - 2026-12-23
     - 682aca8
     - the same cells with the mirrors resized, the mirror bench also at
       40 samples, the live bench checks, the coupling test on three
       extracted cells and 374 own tests
     - 401 s
   * - 2026-12-23
     - e2f734b
     - the same cells and benches, the sizing study's tests and its
       reproduction check, and 433 own tests
     - 793 s
   * - 2026-12-23
     - 9b2879b
     - the same cells and benches, the sizing study with resistor noise,
       the noise crossing and settling at every condition, its tests and
       reproduction check, and 481 own tests
     - 718 s
   * - 2026-12-23
     - 86b2fa1
     - the same cells and benches, the hold switch bench at 11 levels, the
       layout check's cases on floating dummies, names and class tables, the
       suites' planted misses, and 507 own tests
     - 663 s
   * - 2026-12-23
     - 56a269e
     - the same cells with the OTA through DRC, LVS and extraction, the OTA
       bench at five corners and both supplies, its second routes, the
       schematics' reproduction check and 546 own tests
     - 720 s
   * - 2026-12-23
     - f996906
     - the same cells with the integrator through DRC, LVS and extraction,
       the settling and linearity benches at five corners, both supplies
       and 40 samples, the tail_quarter fault, the time step comparison,
       the linearity fit's tests and 585 own tests
     - 1521 s

Of the 77 s, the specification rows took 63 s, most of it the 40 pair samples,
each of which loads the kit's models once. Of the 275 s, the specification
rows took 178 s, DRC 26 s and the planted faults 40 s. A separate run of
``make own-tests`` took 58 s, of which the layout check's cases, each drawn in
a fresh Magic, took 26 s in CI. Of the 401 s, the specification rows took
260 s, DRC 31 s, LVS and extraction 28 s each, and the planted faults 37 s.
Of the 793 s, the specification rows took 324 s and the planted faults 51 s.
The sizing study's reproduction check, which reruns ``make sizing`` into
build/, took 341 s on two cores when run alone in the same clone. Of the
718 s, the specification rows took 198 s and the planted faults 34 s, and the
reproduction check took 297 s when run alone on two cores in the same clone.
Of the 663 s, the specification rows took 252 s and the planted faults 27 s.
Of the 720 s, the specification rows took 284 s and the planted faults 30 s.
Of the 1521 s, the specification rows took 855 s, the planted faults 90 s, and
LVS and extraction 67 s each. The specification rows took 571 s more than at
56a269e, for the 100 runs of the two integrator benches, whose timings below
add up to about 14 CPU minutes.

Bench projection
----------------

``make row-timing`` times one run of the sized OTA in its integrator over a row
window and projects from it what the five channel benches will cost in CI. The
figures below come from ``make row-timing`` at 82471b7.

The deck, ``sizing/decks/row_window.sp``, holds the OTA in its integrator at
Cin 10 pF with the 2 pF feedback capacitance, the extracted injection bank, a
kit transmission gate for reset and the AFT branch at the chosen hold option's
noise setting, 200 kOhm on 4 pF. It runs the plan's phases from reset to the
after sample, with a 1 pF test capacitor that moves the output by about 1 V,
over 20 us at most 5 ns a step (4,000 points). Each condition ran once on one
ngspice thread, timed as user plus system CPU. A second run of the same deck,
with the transient replaced by an operating point, gives the loading, and the
transient is the difference. The typical condition runs at 3.0 V, where the
mismatch samples run.

.. list-table::
   :header-rows: 1

   * - Condition
     - CPU total (s)
     - Loading and operating point (s)
     - Transient (s)
     - Transient CPU per simulated us (s)
     - 250 bench runs, CPU minutes
     - 250 bench runs, minutes on two cores
   * - tt_3.0
     - 5.58
     - 1.00
     - 4.58
     - 0.229
     - 27.1
     - 13.5
   * - ss_hot_3.0
     - 5.30
     - 1.18
     - 4.12
     - 0.206
     - 25.5
     - 12.8

The projection takes each bench run to simulate one such window and each row
bench run two, the warm-up row and the measured row up to the channel's
readout slot. At either condition the bench runs stay well inside the 84 CPU
minutes that the plan leaves for them. The loading is low because the sizing
header leaves out the kit's legacy discrete models, and a bench that loads the
kit's whole section pays more on every run. A bench that adds the BEF path,
the pixel model or the output stages also costs more for each microsecond
simulated.

The OTA bench, ``benches/ota.sp``, runs ten times in each CI, once for every
corner and supply. One run on the extracted OTA took 6.4 s of CPU at tt and
3.3 V and 6.0 s at ss_hot and 3.0 V, model loading included, timed as user
plus system CPU of ``ngspice -b`` on the decks of the signoff run at 1966128.
It is not one of the five channel benches of the projection above, and its
ten runs add about a minute of CPU.

Integrator benches
------------------

The settling and linearity benches each run ten times for the corners and 40
times for the mismatch samples. One run on the extracted integrator, model
loading included, took the CPU seconds below, timed as user plus system CPU
of ``ngspice -b`` with signoff's start-up file on the decks of the signoff run
at 65c95ba.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, 3.0 V (s)
     - ss_hot, 3.0 V (s)
     - 50 runs, CPU minutes
   * - settling, two transients of 14 us
     - 3.6
     - 3.8
     - 3.1
   * - linearity, a 20 us warm-up cycle and then twelve 20 us cycles
     - 13.6
     - 13.3
     - 11.3

Both benches take their cost from their time points. Settling runs at most
20 ns a step and linearity at most 50 ns, and ``tests/time_step.tcl`` checks
both against a 5 ns step at tt in every CI, at about 2.5 CPU minutes, most of
it the 5 ns linearity run.

The linearity bench spends about 0.046 s of CPU on each simulated
microsecond, with the model loading of about 1.5 s taken off. The projection
of the plan's 250 channel bench runs takes the benches still to come at
twice that rate, for the sample-and-hold stage, the buffers, the mux and the
pixel model that they add, with 2 s of loading a run. A row run simulates
three 20 us windows, and a corner run two more rows for the injection code
search, about 7.5 s and 11 s. The noise bench is .noise runs at the transfer
operating point, taken at 8 s a run, about what the OTA bench costs, and a
crosstalk run one window of the extracted channel pair at 8 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - settling, measured
     - 50
     - 3.1
   * - linearity, measured
     - 50
     - 11.3
   * - noise, projected
     - 50
     - 6.7
   * - row, projected
     - 50
     - 6.8
   * - crosstalk, projected
     - 50
     - 6.7
   * - total
     - 250
     - 34.6

The total stays well inside the 84 CPU minutes that the plan leaves for the
bench runs, so no bench needs a shorter form now. The three benches still to
come add about 20 CPU minutes, about 10 minutes on two cores, to the 1521 s
of the run at f996906, which projects CI at about 36 minutes before their
cells and faults.
