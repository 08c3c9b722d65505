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

Of the 77 s, the specification rows took 63 s, most of it the 40 pair samples,
each of which loads the kit's models once. Of the 275 s, the specification
rows took 178 s, DRC 26 s and the planted faults 40 s. A separate run of
``make own-tests`` took 58 s, of which the layout check's cases, each drawn in
a fresh Magic, took 26 s in CI. Of the 401 s, the specification rows took
260 s, DRC 31 s, LVS and extraction 28 s each, and the planted faults 37 s.
Of the 793 s, the specification rows took 324 s and the planted faults 51 s.
The sizing study's reproduction check, which reruns ``make sizing`` into
build/, took 341 s on two cores when run alone in the same clone.
