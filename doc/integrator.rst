==========
Integrator
==========

The integrator holds its summing node at VREF and turns the charge that a
pixel returns into a voltage on its output. It is the folded-cascode OTA of
*OTA* with capacitive feedback from the signed-off feedback bank, a reset
switch across the selected bank, and the injection bank with eight drivers
that step its bottom plates from VINJ to VSS. The schematic is
``xschem/integrator.sch`` and the layout ``layout/blocks/integrator.tcl``.
Every device is a kit device, and the cell passes DRC, LVS and extraction in
``signoff run``.

Circuit
=======

The OTA's non-inverting input is VREF and its inverting input is the summing
node ``sum``. The feedback bank joins ``sum`` and ``out`` through the bits
that the feedback code selects, and ties both plates of every other bit to
VREF. The reset switch is a hold_switch cell, a transmission gate with
half-size dummies, whose dummies sit on the summing-node side so that they
take back most of its channel charge when reset opens. The injection bank's
top plate is the summing node, and its shield is VSS.

Each bit of the injection bank has an ``injection_driver`` of four
nfet_g5v0d10v5 of 2/0.5 um. Two in series, the bit's select device next to
the plates and the step device next to VSS, pull the bottom plates to VSS
while ``inject`` is high and the bit is selected. One device holds them at
VINJ while ``inject_b`` is high, and one holds an unselected bit at VINJ at
all times. The code lines are static, so a switching line reaches the plates
only through the selected bits.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - sum
     - inout
     - summing node and input, held at VREF
   * - out
     - inout
     - integrator output, 0.5 V to 2.5 V
   * - vref
     - inout
     - reference of the input, the unused feedback bits and the shield over
       the summing node
   * - vinj
     - inout
     - injection step reference, 0.7 V in the benches
   * - ibias
     - inout
     - 5 uA sunk by the chip's bias generator
   * - reset, reset_b
     - in
     - reset switch, closed while reset is high
   * - inject, inject_b
     - in
     - injection step, bottom plates of the selected bits at VSS while
       inject is high
   * - feedback0 to feedback3, feedback0_b to feedback3_b
     - in
     - static feedback code and its complement
   * - injection0 to injection7, injection0_b to injection7_b
     - in
     - static injection code and its complement
   * - vdd, vss
     - inout
     - 3.0 V to 3.3 V supply and ground

Codes
=====

Bit k of the feedback code selects 2^k units of 0.5 pF, so the code sets Cf
from 0.5 pF to 7.5 pF in steps of 0.5 pF. Cf = 2 pF is code 0100
(``feedback2`` high, the others low). Bit k of the injection code selects
2^k units of 9.25 fF nominal, whose bottom plates step from VINJ to VSS when
``inject`` rises and back when it falls during the next reset. A code line
and its complement must be driven to opposite levels.

In the extracted bank, code 0100 carries 104 fF of wiring between the bit's
plates beside its four units, so the feedback capacitance that the benches
see is about 2.11 pF. The benches therefore scale their test charges by the
measured swing rather than by the unit count.

Select switches
===============

The selected bit's two select switches, 2 x 2/0.5 um of each type, lie in
series with Cf. The switch on the summing-node side sits at VREF and the
output-side switch follows the output. At ss, -20 °C and 3.0 V their series
resistance runs from 1.3 kOhm at 0.5 V of output to 6.5 kOhm at 1.8 V. With Cf this is a pole that the sizing study's target
``select_pole`` holds at least ten times above the loop's crossover, which is
highest at Cin 10 pF. *Integrator sizing study* (``make sizing`` at 8168c59)
takes the crossover as the OTA's greatest unity-gain frequency with 7 pF
times the feedback factor at Cin 10 pF. It gives a ratio of 6.79 at ss,
-20 °C and 3.0 V, where the OTA's unity-gain frequency reaches 11.6 MHz, so
the target is unmet there. The settling and linearity rows below run the drawn
switches and are met. Wider output-side switches would meet the target
without loading the summing node.

Layout
======

The cell is a strip 144.6 um wide and 776.6 um tall, with the input at the
bottom and the output towards the top, as the plan's floorplan has it.

.. list-table::
   :header-rows: 1

   * - Block
     - x (um)
     - y (um)
   * - feedback_bank
     - 0.6 to 130.2
     - 0.6 to 178.8
   * - eight injection drivers, in one row over the feedback array
     - 33.7 to 137.3
     - 157.0 to 173.3
   * - reset switch, turned a quarter clockwise
     - 14.6 to 37.3
     - 181.3 to 195.2
   * - injection_bank
     - 10.7 to 102.3
     - 195.7 to 277.3
   * - OTA
     - 11.4 to 99.4
     - 279.3 to 777.0

The summing node runs up the west edge of the strip on one line, from the
feedback bank's sum trunk past the reset switch and the injection bank's top
bus to the OTA's inverting input, about 94 um in all. Its metal 3 route has a
VREF metal 3 track on each side and a 2 um VREF metal 4 strip over all three.
The output and the supplies leave the OTA eastwards and run down the east edge
on metal 3 trunks, the output between VSS and VDD. Outside the reset switch,
the summing node's wiring keeps at least 22.7 um from the output and 23.6 um
from the reset and injection lines.

In the extracted cell the summing node couples 5.6 fF to the output, all of
it inside the reset switch, 1.2 fF to ``reset`` and 0.9 fF to ``reset_b``,
and no capacitor is extracted to ``inject``, ``inject_b`` or the injection
code lines. Above the feedback bank the summing-node route passes under the
metal 2 gate stubs of four of the bank's top-plate switches, on
``feedback1``, ``feedback3`` and their complements, which add 0.07 fF to
0.13 fF each. The feedback code is static during a frame, so this coupling
moves no charge while a row is read.

Benches
=======

Both benches hold the integrator with feedback code 0100 and injection code
0, with a column capacitance from the summing node to VSS and a test
capacitor of two feedback units from a step source. The AFT branch is a bench
load of kit devices as the sizing study chose them, a 1.41 um res_xhigh_po in
series with a 44.57 um cap_mim_m3_1 to VREF. The hold stage replaces the load
when it exists, and the bus path joins the linearity reading when precharge
and mux exist. A replica of the load resistor prints its value at the corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figure
   * - settling (``benches/settling.sp``)
     - Cin 30 pF, 25 kOhm load (16.892 um), reset open at 1 us, a falling
       step at 2 us, 14 us at most 20 ns a step
     - ``time_us``, from the step until both the output and the load
       capacitor stay within 2 mV (0.1% of 2.0 V) of their final values,
       the later of the two
   * - linearity (``benches/linearity.sp``)
     - Cin 10 pF, 200 kOhm load (135.367 um) with a kit NMOS that discharges
       its capacitor to VREF during reset, twelve 20 us cycles at most 50 ns
       a step
     - ``error_pct``, the largest deviation of the 11 CDS readings from
       their least-squares line, in percent of 2.0 V

Each 20 us cycle of the linearity bench follows the plan's timing. Reset is
closed to 2 us and the load capacitor is discharged to 1.5 us. The before
reading is at 10 us, the charge at 10.1 us and the after reading at 19 us, on
the load capacitor. The charge returns during the next reset. The first
cycle is a warm-up with the top charge, and the 11 measured cycles take 0 to
10 tenths of it.

Each bench first runs once to measure the swing that its step gives, the
warm-up cycle alone for linearity, then scales the step so that the output
moves by 2.0 V and runs again. A bench prints no figure, and says why, when
it is given another Cf than 2 pF, when the swing is more than 0.5 V away from
2.0 V, which means that the output did not take the step, or, for settling,
when the output still moves in the last 2 us.

Results
=======

The figures below come from the clean-clone CI run at f996906, on the
extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling at 3.0 V (us)
     - Settling at 3.3 V (us)
     - Linearity at 3.0 V (%)
     - Linearity at 3.3 V (%)
   * - tt
     - 2.15
     - 2.14
     - 0.0128
     - 0.0136
   * - ss_hot
     - 2.59
     - 2.57
     - 0.0237
     - 0.0247
   * - ss_cold
     - 2.04
     - 2.02
     - 0.0070
     - 0.0074
   * - ff_hot
     - 2.60
     - 2.57
     - 0.0227
     - 0.0241
   * - ff_cold
     - 1.83
     - 1.83
     - 0.0083
     - 0.0091

Over 40 mismatch samples at tt and 3.0 V, settling runs from 2.09 us to
2.22 us and linearity from 0.0111% to 0.0151%. The limits are 5 us and
0.1%. The load capacitor settles 0.08 us to 0.18 us after the output at
every corner, so it sets the figure. The linearity error is largest at the
hot corners, where the OTA's gain at the ends of the range is least.

One run on one ngspice thread, model loading included, takes 3.6 s of CPU for
settling and 13.6 s for linearity at tt and 3.0 V, and 3.8 s and 13.3 s at
ss_hot and 3.0 V, timed on the decks of the signoff run at 65c95ba, whose
benches and cells f996906 leaves unchanged.

Planted fault
=============

``tests/faults/tail_quarter.patch`` draws the OTA's tail with 5 of its 20
fingers, in the schematic and so in the layout, which is drawn from the
schematic's netlist. The ``tail_quarter`` entry in ``signoff/column.toml``
rebuilds the layouts and must fail spec row settling. With the quarter tail
the extracted integrator settles in the times below, from the same CI run,
so the row fails at tt, ss_hot, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.0 V (us)
     - 3.3 V (us)
   * - tt
     - 5.54
     - 5.88
   * - ss_hot
     - 6.48
     - 7.00
   * - ss_cold
     - 5.05
     - 5.26
   * - ff_hot
     - 6.42
     - 6.91
   * - ff_cold
     - 4.74
     - 4.99

Tests
=====

``tests/linearity_fit.tcl`` runs the linearity bench's own fitting lines on
output lists in a small ngspice deck. It compares them with a least-squares
fit in Tcl on a list recorded from the bench, with the hand value 15c of a
planted bow c·x(10 − x), with bows just past and just inside 0.1%, and with
the largest deviation positive or negative and at the first or the last
reading. A list of 10 values or a word is refused. A list of 12 values gives
a figure instead of a refusal, a known miss that the bench itself cannot
meet, since it always reads 11 values.

``tests/time_step.tcl`` reruns both benches' decks at tt and 3.0 V with a
5 ns maximum step and compares them with their own steps. Settling must agree
within 0.05 us and linearity within 0.002 percentage points. In the CI run at
f996906, settling read 2.155 us at 20 ns and 2.161 us at 5 ns, and linearity
0.01284% at 50 ns and 0.01285% at 5 ns. The 5 ns linearity run took 101 s of
CPU.
