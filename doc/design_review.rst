Design review
=============

Before design work the plan was read against the requirements alone, and each fault found was
worked through as a concrete failing case. Each finding below has that case, a severity, the fix
taken or the reason for none, and the test or run that covers it. The second table holds cases
from a later reading of the plan and the specification, each checked here by the shortest
simulation that would show it. The figures in the failing cases are the hand calculations of the
reviews, not simulations. The third and fourth tables hold the cases found on the first cut and
on the extracted converter, and the fifth those found on the plan for the column macro.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Switch enables left as "don't care" while sampling. A held code of 252 keeps 31 vref gates on
       with the input gates, so an input at code 3 reads about 227.
     - serious
     - Every vref, vss and sub gate is off whenever sample is 1, reset included. While sample is 0,
       gnd_en is the inverse of ref_en and sub_en is 1.
     - adc_dc converts code 3 right after code 252. logic_bench asserts the rules on both clock
       phases of every cycle, and the planted logic fault (tests/faults/held_code.patch), which
       clears the code at the end of S0 instead of B0, is caught by it.
   * - DR-2
     - A 2/0.15 LVT top-plate gate. pfet_01v8_lvt has no model below L = 0.35 um, and the 0.15 um
       NMOS restores the top plate with a 6.4 ns time constant at the slow corner.
     - serious
     - Equal nfet_01v8_lvt and pfet_01v8_lvt of about 6 um / 0.5 um.
     - sampling prints top_restore_tau_ns at every corner.
   * - DR-3
     - The offset budget did not close at 3 sigma against the 1.5 LSB code-error row.
     - serious
     - Design sigma 1.0 mV (input pair of about 45 um2 a device) and at most 0.7 mV systematic.
     - front_end_offset without mismatch at every corner gives the systematic offset, and
       comparator_offset with 40 draws at tt the sigma. make mismatch runs adc_dc on 10 seeds a
       corner.
   * - DR-4
     - The CI time budget left out the planted faults, which rerun their rows at every corner.
     - serious
     - Faults aim at rows of a few runs or at own tests.
     - The wall time of .ci/run on a fresh clone is recorded with each landing.
   * - DR-5
     - A model draw could not finish in 15 s with its own switch-error bench.
     - serious
     - One ngspice deck a draw (.ac, .op, .noise and one short transient) and a ramp of at least
       64 conversions a code.
     - model_linearity prints the time of each draw. A pytest case checks code density with
       0.1 LSB of seeded noise at 64 conversions a code.
   * - DR-6
     - The preamp had no time to recover from the MSB trial's 200 mV residue before the next
       strobe.
     - serious
     - A recovery budget of 12 ns at the slow corner, met by tail current and small output nodes.
     - comparator_delay steps each 1 mV input after a full cycle at the opposite 200 mV, at
       ss_1v71_m40C.
   * - DR-7
     - comparator_delay held only 100 mV of opposite history.
     - minor
     - 200 mV, merged into DR-6's bench.
     - comparator_delay.
   * - DR-8
     - The SAR logic was budgeted at 35 uW, and about 34 flip-flops need about 47 uW before the
       clock tree.
     - minor
     - 65 uW for the logic.
     - adc_dc power at tt, with the kit cells simulated from their extracted layouts.
   * - DR-9
     - The power figure left out the bench clock.
     - minor
     - The converter buffers clk from vdd, and the power figure counts every bench source except
       the input.
     - adc_dc power at tt.
   * - DR-10
     - The unit capacitor was taken as 32 fF, while the kit gives 34.4 fF at typical and 29.3 to
       40.2 fF over the capacitor corners.
     - minor
     - Budgets use these values, and C_total comes from the netlist.
     - sampling prints the attenuation at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - A DAC that has not settled at the strobe can lose a code while every row passes. At the
       slow corner, 1 LSB of the 64 LSB that B7 adds still missing at the strobe makes code 127
       read 128, adc_dc and model_agreement pass, and the model's always-settled DAC hides it
       from DNL.
     - serious
     - The top-plate error at the strobe of each bit trial is measured at every corner and held
       to the 0.05 LSB settling budget as a row of the project's configuration. Carrying it into
       the model's switch error waits for the model.
     - dac_settling at every corner: 0.018, 0.011 and 0.027 LSB at tt, ss_1v71_m40C and
       ff_1v89_85C with the present comparator (``make corners`` at commit 62b549f). With the
       first comparator, droop of the bench's held reference gave 0.078 LSB at ff (design notes).
   * - R2-2
     - The offset budget added comparator offsets without dividing by the top-plate attenuation
       a. A transition sits where a (v_dac - v_in) equals the offset, so the error at the input
       is the offset over a.
     - serious
     - The attenuation is measured at every corner (0.82 to 0.86 in sampling, 0.80 to 0.85 in
       dac_settling, ``make corners`` at commit 62b549f). The comparator went from 1.51 mV
       (commit e228315) to 1.30 mV (commit 62b549f) of offset sigma over 40 draws
       (``signoff sim signoff/adc.toml comparator_offset --corner tt``), and three sigma
       plus the systematic offset over the smallest a is still about 1.6 LSB at the input, above
       the 1.5 LSB row. The case holds and stays open until the comparator reaches its 1.0 mV
       design sigma.
     - comparator_offset over 40 draws at tt, front_end_offset without mismatch at every corner,
       sampling's attenuation at every corner. Listed as open.

Third review
------------

The third table holds the cases found when the first cut was run at the crossings of the
specification's ranges and its CPU time was measured. Each was checked by the run named with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - The offset budget at the input left out the top-plate gate's charge injection, which has a
       fixed sign and moved the input by +0.13 to +0.42 LSB, so about 1 % of the converters in a
       column would read two codes off at a code centre.
     - serious
     - The comparator's inn is top_replica, the dummy ring's top plates sampled through an exact
       copy of the top-plate gate at the same edge. The ring's bottom plates have their own
       network of about 1.4 kohm and 0.45 pF, so the replica sees at release what the array
       sees behind its 1 kohm source (design notes). The systematic offset at the input is held
       to 0.1 LSB at every corner.
     - front_end_offset (the trip of the sampled front end, which comparator_offset measured
       until the offset sigma moved to a bench of the comparator alone) prints
       offset_at_input_lsb, held by the own row offset_at_input at every corner and run at every
       crossing by ``make crossings``. The mean and sigma at the input at ss_1v71_m40C and
       ff_1v89_85C were recorded by ``make mismatch`` on the front-end bench.
   * - DR-12
     - comparator_delay lost its -1 mV decision at 85 C and 1.71 V at every process, because the
       bench drove inp through 2 kohm and 1.1 pF, far slower than the DAC drives the top plate.
     - serious (bench)
     - The bench samples the input through 1 kohm onto the real cap_dac, releases top and
       top_replica together, and steps the bottom plates from a 50 ohm source, so the input
       reaches the comparator through the array's own capacitance and inn is top_replica. It
       prints the input difference at each strobe.
     - comparator_delay at every corner and at every crossing (``make crossings``).
   * - DR-13
     - dac_settling read 0.125 to 0.186 LSB at the 85 C, 1.71 V crossings, all in B6 at about
       50 LSB of residue, where the comparator's input charge moves the top plate.
     - minor
     - The row is judged on v(top) - v(top_replica) in trials that end within 4 LSB of the input,
       and the held reference strobes once a trial like the measured pass. Every trial is judged
       since DR-22.
     - dac_settling at every corner and crossing.
   * - DR-14
     - A small replica follows inp through the input pair's gate capacitance, 0.22 to 0.26 of
       each step with one or two units, which costs more offset at the input than it removes.
     - serious
     - top_replica is the 28 units of the dummy ring, about 1.1 pF extracted.
     - sampling prints alpha at every corner.
   * - DR-15
     - Each node samples its own kT/C noise, which .noise of the comparator misses.
     - minor
     - The model adds both nodes' kT/C, labelled as an estimate.
     - model_linearity adds kT/C of top and top_replica to the comparator's .noise estimate and
       sizes its ramp from the total.
   * - DR-16
     - With the replica on inn, a strobe in S1 would fall on the edge that releases the top
       plate, and a decision of random sign would kick the node being sampled.
     - serious
     - The comparator's strobe is the clock ORed with sample (a kit or2 in the converter
       netlist), so the latch stays in reset through sampling.
     - sampling and front_end_offset release the plates with the strobe gated as in the
       converter; offset_at_input at every corner.
   * - DR-17
     - A scaled replica gate with half-size dummies under 0.84 um falls into other model bins,
       and a 5 % share error is the whole 0.1 LSB budget.
     - serious
     - The replica gate and its dummies are exact copies, drawn side by side with the top-plate
       gate.
     - offset_at_input at every corner and crossing; LVS of cap_dac.
   * - DR-18
     - The CPU budget did not close. adc_dc took 27 to 30 minutes a corner, and six such runs
       with the extracted core exceed CI's 30 minutes.
     - serious
     - The converter benches' tolerances were chosen by comparison with a fine reference at tt
       and ss_1v71_m40C (design notes).
     - The closing note of each change gives the adc_dc time at tt and the fresh-clone
       ``.ci/run`` time.

Fourth review
-------------

The fourth table holds the cases found on the extracted converter, with its model, its logic bench
and its four faults, and on the plan for a column of 64 converters with an offset trim, a
calibrated mode and a power-down mode. Cases marked open are built with the power-down mode and
the column's rails, which come after the changes closed here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-19
     - The comparator's random offset reads 1.00 and 1.48 mV on two sets of 40 draws at tt and
       1.15 mV at ff, so the 1.5 LSB code row sits about three sigma out at ff, and about one
       64-column array in seven holds a converter that reads two codes off untrimmed.
     - serious
     - A calibrated mode with a charge-ratio trim on top_replica set after reset (step about
       0.045 LSB, range about 2.7 LSB each way), and an untrimmed design sigma of 0.8 mV.
     - calibrated_offset_model (at most 0.069 LSB on 100 draws a corner) and calibrated_offset
       (at most 0.065 LSB on three transistor draws a corner), run N. The untrimmed sigma stays
       at 0.999, 1.00 and 1.15 mV after three recorded attempts, and that case stays open in
       signoff/pending.
   * - DR-20
     - The ring's bottom-plate network was sized behind exactly 1 kohm. Behind 100 ohm the
       systematic offset at the input is +0.19 LSB, twice its row, and a column's source is a
       bitline or a buffer.
     - serious
     - Calibration through a real release behind the column's own source. The untrimmed row stays
       at the specification's 1 kohm.
     - The calibration bench behind 1 kohm, 100 ohm and 3.1 kohm, the highest source that settles
       a full-scale step to 0.5 LSB at the slow corner: at most 0.065, 0.025 and 0.015 LSB,
       run N.
   * - DR-21
     - The latch fires on the falling clock edge with every flip-flop's master, and the array's
       ground returns share vss with the logic, so 1 mV of bounce can shift a decision by up to
       0.33 LSB depending on the code. Every bench has ideal rails.
     - serious
     - The whole-converter benches get the rail impedance of a 64-converter column, and the
       code-dependent shift is held to 0.05 LSB.
     - Open. adc_dc and front_end_offset on the column's rails at every corner.
   * - DR-22
     - dac_settling judged B7, B2, B1 and B0 on one input, while its rows say every trial.
     - serious (bench)
     - Six input paths (centres of codes 127, 191, 64, 223, 239 and 247) bring every trial within
       4 LSB of its residue, and the inputs at 64.5 and 191.5 LSB put a small B6 residue right
       after 63.5 LSB of the opposite sign. Each path converts once and holds each judged trial
       for four cycles, and its plates at the first cycle's strobe are compared with those at the
       fourth, after the same history. The bench names the strobe that judges each trial.
     - dac_settling at every corner (at most 0.007 LSB) and dac_settling_hot. B6 after +63.5 LSB
       reads 0.057 LSB at ss_1v71_m40C and 85 C, from the preamp's recovery, and that row stands
       open.
   * - DR-23
     - model_agreement compared codes at twelve code centres, so a model error below about
       1.5 LSB could not show.
     - serious
     - adc_dc saves v(top) - v(top_replica) 0.25 ns before each of the 96 strobes and the model
       logs its comparator input at the same strobes. The largest difference, referred to the
       input, is the own row strobe_difference.
     - adc_dc at every corner. The first comparison found the model 5.2 LSB off at large residues,
       and the model gained a measured bend (design notes). The rows are 0.1 LSB on the strobes
       within 4 LSB of the input and 0.2 LSB on every strobe.
   * - DR-24
     - Neither worst-picker behind a locked figure was tested for sign.
     - serious
     - pytest cases whose worst error is negative, in both orders, for the code error and for the
       comparison of model and transistors.
     - pytest. Removing the abs() from either function, or reversing the difference, fails them.
   * - DR-25
     - The capacitor fault reached the model only in a hand run.
     - serious
     - The own row dnl_nominal holds the DNL of the draw without mismatch at every corner, and a
       second named fault entry plants the same slip against it.
     - CI, fault group_unit_swapped_linearity.
   * - DR-26
     - CI took 41 min 45 s, because model_agreement ran the whole-converter transient again at
       every corner and started late.
     - serious
     - adc_dc runs the transistors and then the model in one command bench, and model_agreement
       reads its figure. The controller is smaller.
     - ``bash .ci/run`` on a fresh clone of 2aac64d took 37 min 37 s against 47 min 31 s before.
       The pending item ci_time stays open.
   * - DR-27
     - About 55 of the 153 uW at tt went to clocking 37 flip-flops on a free-running clock.
     - minor
     - The code lives in the switch enables, so the step counter and tap_code are gone, and the tap
       and data registers take gated clocks from sky130_fd_sc_hd__dlclkp_1. The controller went
       from 115 cells (37 flip-flops) to 70 cells (30 flip-flops and 2 clock gates).
     - adc_dc power at tt: 119.8 uW against 153.0 uW (``signoff sim signoff/adc.toml adc_dc
       --corner tt`` at a2ba61b), logic_bench, logic_reset and logic_flow.
   * - DR-28
     - Calibration with top_en held at 1 never sees the release, so it misses the injection that
       depends on the source.
     - serious
     - Each calibration step is a real release with the bottom plates on vin.
     - logic_bench checks the step's release, strobe and restore edges. The calibration bench at
       three source impedances, run N.
   * - DR-29
     - A trim step of 0.1 LSB against a 0.1 LSB row, with 0.115 LSB of decision noise at ff.
     - serious
     - A step of at most 0.05 LSB, and after the coarse search ten one-code steps and 47 steps
       that move one code only after eight net votes.
     - trim_step and trim_step_mean at every corner, and calibrated_offset_model with the
       comparator's noise on 100 draws a corner, run N.
   * - DR-30
     - Power-down could not reach 100 nA with the bench's bias source and the kit cells' leakage,
       and a stopped bias restarts too slowly.
     - serious
     - The tail is cut by a series switch while vbn stays biased, and the row is 1 uA with the
       bias off.
     - Open. A power-down bench at ff_1v89_85C and a first conversion after pd at the slow
       corner.
   * - DR-31
     - The CPU budget was half the real figure.
     - serious
     - Transistor calibration on three draws a corner, statistics from the model.
     - Fifteen transistor calibrations of about 1.5 minutes each (nine in run N) and 40 model
       drift draws. The fresh-clone ``.ci/run`` took 90 min 7 s (run N), so ci_time stays open.
   * - DR-32
     - A 10 kohm source does not settle a full-scale step in the two sampling cycles.
     - serious
     - The README states the highest source impedance that settles to 0.5 LSB at the slow
       corner.
     - source_settling through 3.1 kohm at ss_1v71_m40C, 0.471 LSB (run N). Open for the first
       conversions after power-down and after calibration.

Fifth review
------------

The fifth table holds the cases found on the plan for the column macro, read against the landed
converter. They are built with the macro and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-33
     - The benches that drive cap_dac's enables could not run on a flat extracted macro, whose
       enables are the routed controller's outputs, and the block-parameter deck would describe
       another circuit than the one that converts.
     - serious
     - The macro is drawn as analog_core and the routed controller. Every bench that drives the
       enables, and the block-parameter deck, instantiates analog_core.
     - Open. The converter benches and the model's parameters on analog_core's extraction.
   * - DR-34
     - A routed controller with port buffers and a clock tree would grow adc_dc by 45 to 115 %.
     - serious
     - The flow takes the synthesised netlist with DONT_BUFFER_PORTS = 1, and one adc_dc at the
       slow corner is timed on it first.
     - Open. The adc_dc time at each corner.
   * - DR-35
     - comp, the strobe and top_en run past this macro's ring and the neighbour's, and 0.2 fF from
       comp onto top_replica is 0.14 LSB of the code's sign.
     - serious
     - Those lines between vss walls under a vss cover, a vss guard along cap_dac, and an array of
       three abutted macros.
     - Open. Coupling onto each macro's own and its neighbours' plates at most 0.02 fF.
   * - DR-36
     - The array's ground returns and the controller's current would share the DAC's reference
       ground.
     - serious
     - A reference ground vrefn for the array's and the string's returns, apart from vss.
     - Open. The rail-shift row with vrefn and vss fed apart, LVS of the macro.
   * - DR-37
     - The 64 strings' current drops vref by about 6 mV along a thin strap, and a LEF of drawn metal
       only leaves the plates open to an integrator's straps.
     - serious
     - Metal5 feed pins inside the outline, a stated column grid with its vref drop, and a LEF that
       obstructs metal1 to metal5.
     - Open. The README's grid with its drop, the macro's LEF.
