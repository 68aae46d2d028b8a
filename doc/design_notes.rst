Design notes
============

Each note records a design failure met while the converter was built, with its cause and the fix.
Figures name the run that made them.

SAR controller
--------------

Testbench codes read 255 for negative inputs
   The self-check compared ``32*ref_en`` with a signed input, and the unsigned product made every
   negative difference a large number. The product is now cast to ``int``.

Icarus flagged unknowns on known outputs
   ``$isunknown`` on a concatenation of the outputs reported X at three checks where every printed
   bit was known (Icarus 13). The check now uses a reduction XOR compared with ``1'bx``.

Flip-flops stayed unknown after a reset at time zero
   With ``rst_n`` low from time zero there is no falling edge, so the asynchronous reset never
   fired in simulation. The testbench now pulls reset low at 1 ns.

ngspice control syntax
   ``>`` inside ``let`` is taken as output redirection (use ``gt``), and ``wrdata`` refuses a
   vector whose node name holds brackets. The converter benches therefore name their top-level
   nodes without brackets.

Whole converter
---------------

Transient time of adc_dc
   The first adc_dc run at tt, with a 0.1 ns print step and the default solver, took 24 min 48 s
   of CPU before it was stopped. ngspice caps its internal step at the print step, so the step is
   now 1 ns, and ``.options klu`` is set. On the first 0.8 us of the bench the three settings gave
   the same two codes in 2 min 26 s (1 ns, KLU), 3 min 16 s (1 ns, default solver) and over
   3 min (0.1 ns, KLU).

Top-plate charge lost to the time step
   The 1 ns and 0.1 ns runs above disagreed by 3 LSB (codes 5 and 133 against 2 and 130 for
   inputs at the centres of codes 0 and 128). ngspice's default charge tolerance of 10 fC is 9 mV
   on the 1.1 pF top plate, so the step control never saw the charge that coarse steps lost. With
   ``chgtol=1e-16`` for every run the 1 ns run gave 2 and 130, as the 0.1 ns run did, in 5 min 8 s.
