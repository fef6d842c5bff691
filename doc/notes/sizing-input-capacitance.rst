Input capacitance in the sizing script
======================================

The sizing script's closed-form Cin at 5 GHz used to read about half of
the simulated value. There were two causes. The gm/ID tables were swept
with the kit's schematic devices, which carry pre_layout=1 and so a longer
gate charge and overlap than the extracted devices (pre_layout=0). The
same finger at the same bias gave an intrinsic Cgg of 1.84 fF in a
schematic run and 1.19 fF extracted. The tables also left out the
overlaps, which here are larger than the intrinsic part, and the closed
form left out the drain junctions and the Miller part of Cgd.

The tables now take pre_layout from the netlist that is simulated, and the
closed form counts gate, overlap and drain junction capacitance, the
extracted wiring, Cgd through the stage's gain, and the gate coil's load
on VX. It still reads low:

.. list-table::
   :header-rows: 1

   * - Cin at 5 GHz
     - tt
     - slow_cold
     - fast_hot
   * - closed form
     - 349 fF
     - 344 fF
     - 377 fF
   * - ngspice
     - 429 fF
     - 403 fF
     - 490 fF

The figures are from ``make sizing`` on 2026-12-24, on the extracted
blocks. Above about 2 GHz the simulated stage gain falls faster than the
two-node model's, and the remaining gap was not traced further. The delay
of gm, which the closed form leaves out, is the likeliest cause. The test
of Cin allows 30 percent.
