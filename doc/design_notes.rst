..
   -------------------------------------------------------------------------
   design_notes.rst  Design failures met, with cause and fix
   -------------------------------------------------------------------------

Design notes
============

Each failure met while the circuit was brought up is kept here with its cause
and fix, so that it is not repeated. Figures name the run that showed them.

1 Whole circuit and sequencer
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - A second d_cosim instance in one ngspice process stopped with "This VVP
       simulation has already run and can not be reused".
     - Icarus runs once in a process, so two whole circuits cannot each carry
       their own sequencer instance.
     - The wakeup bench uses arete_ramp_pair, whose single d_cosim instance
       holds both sequencers.
   * - d_cosim connected the sequencer's vectors in reverse bit order.
     - The instance lists each vector MSB first.
     - The top level lists every vector MSB first, and the RTL view says so.
   * - A 20 µs whole-circuit transient took 155 s of CPU, over 20 minutes for
       a convert run.
     - .tran 2n limits the time step to 2 ns, which set every step outside the
       clock edges.
     - .tran 50n in the whole-circuit benches. 10 µs then took 28 s.
   * - The comparator took about half of the remaining CPU time of a
       whole-circuit run.
     - The StrongARM regenerated on every CLK rising edge, though only the
       edges 4 to 7 of a frame are used.
     - The sequencer gates the comparator clock to the edges 4 to 7 (cmp_clk),
       which also halves the comparator's supply current.
   * - The preamplifier reset pulses of the first frame fell on the frame's
       excitation edge.
     - The CMFB refresh on every clock of the first frame ran on past 5.5.
     - The first frame refreshes at 0.5 to 4.5 only, so its excitation edge
       is kept.
