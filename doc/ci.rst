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

Of the 77 s, the specification rows took 63 s, most of it the 40 pair samples,
each of which loads the kit's models once.
