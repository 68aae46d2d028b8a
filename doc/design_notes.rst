Design notes
============

Each note records a design failure met while the converter was built, with its cause and the fix.
Unless a note names a command and a commit, its figures come from ``signoff sim`` runs of the
block's own benches (or hand runs of the same decks) on versions of the working tree before the
block's first commit, f2c7663 for the analog cells and dff0563 for the controller.

Comparator
----------

Preamp output too low
   PMOS diode loads (pfet_01v8, 3.3/3.6) left the preamp outputs at 0.29 V, with the input pair in
   triode and no gain, because pfet_01v8 has a threshold near 1 V at long channels. The loads are
   now diode-connected NMOS from vdd (0.84/2.8), which give a gain of 4.8 at every corner.

Offset sigma of 3.3 mV
   The first comparator had PMOS LVT loads, an LVT pair and a 2 um2 LVT latch input, and gave
   3.3 mV of offset sigma over 10 draws. The kit's mismatch per device is 10.9 mV um for
   pfet_01v8_lvt and 5.46 mV um for nfet_01v8_lvt against 3.36 mV um for nfet_01v8. The pair and
   loads are now standard NMOS and the latch input is 12 um2, which gives 1.51 mV over 40 draws.

Latch load that depended on the held state
   An SR latch of NOR gates on the latch outputs loaded them differently for each held decision.
   That acted as hysteresis and lost the +1 mV decision at ff. Inverters now sit between the latch
   and an SR latch of NAND gates.

Kickback onto the top plate
   When the latch fired, both preamp outputs jumped by about 0.3 V and put about 2 mV onto inp
   through the pair's gate-drain capacitance, a systematic offset of 0.47 mV and a lost +1 mV
   decision at ff. The strobe switch is now 0.84 um wide, so the latch tail rises slowly, and the
   systematic offset is at most 0.02 mV.

Decision margin with the 45 um2 pair
   With the planned 45 um2 pair the input settled so slowly behind the bench's source that a
   0.6 mV step was lost. The pair is now 24/1.5 (36 um2), at the cost of some offset.

Cross-coupled PMOS offset
   At 1/0.15 the cross-coupled PMOS gave about 0.9 mV of offset sigma. At 4/0.15 they give about
   0.5 mV.

Offset sigma above the 1.0 mV design target
   The comparator above gave 1.51 mV of offset sigma over 40 draws at tt, and three sigma over the
   smallest attenuation is then about 1.8 LSB at the input. Gate-shift runs put the largest shares
   in the latch input (0.59 mV) and the input pair (0.56 mV a device), then the loads and the
   cross-coupled PMOS (0.34 mV each). The attempts, each checked for delay and a
   correct decision at the three corners before its 40 draws, were:

   * a 54 um2 pair with 1.2/4 loads, a pfet_01v8 latch input and 8 um cross-coupled PMOS: 14.3 ns
     at ss_1v71_m40C and a wrong decision at tt, because pfet_01v8 has too little overdrive on a
     0.5 V preamp output;
   * PMOS bleed sources to raise the gain: no decision at any corner, because the starved side
     then takes about 30 ns to come back from 200 mV;
   * a 45 um2 pair with a 16 um2 latch input: wrong -1 mV decisions after +200 mV at tt and ff,
     since the larger input and preamp nodes had not recovered at the strobe;
   * an equalising switch between the preamp outputs: it made room for no larger device;
   * a 16 um2 latch input with 1.2/4 loads: 1.315 mV, and with 5 um cross-coupled PMOS as well
     1.300 mV, at 2.33 ns at ss_1v71_m40C.

   The last is the design now. Three sigma plus the systematic offset over the smallest
   attenuation is still about 1.6 LSB at the input, so the case stays open. Reaching 1.0 mV with
   this pair needs more preamp gain-bandwidth than the 36 uW tail gives, a faster top plate, or
   trim.

Offset sigma toward the 0.8 mV design target
   The comparator was reworked for an untrimmed sigma of 0.8 mV, and three attempts were recorded
   on the extracted block before it went back to the sizes above (commit c6aade9). Gate-shift runs
   on the extracted netlist (each device's gate moved by 5 mV, the trip found by the offset bench's
   bisection, scaled by the kit's mismatch for that device) put the design at 1.22 mV, with the
   pair at 0.79 mV, the latch input at 0.77, the cross-coupled PMOS at 0.39 and the loads at 0.35.

   * Pair 48/1.5, loads 1.2/6, tail 17.5 uA, latch input 20/1, cross-coupled PMOS 6/0.15 (commit
     55a9e25): 0.879 mV over 40 draws at tt, gain 6.0, but the +1 mV decision after -200 mV was
     wrong at all three corners on the extracted layout.
   * Loads 1.2/5, latch input 16/1, cross-coupled PMOS 5 um, tail 18.75 uA (not committed): about
     0.95 mV by gate shift, 3.02 ns at ss_1v71_m40C, and a wrong decision at ff_1v89_85C.
   * Only the pair doubled to 48/1.5 with 18.75 uA of tail (commit 89d39a2): 1.142 mV over 40
     draws at tt, and dac_settling_hot rose to 0.156 LSB. The larger pair lowered the attenuation
     a from 0.834 to 0.767 and raised alpha from 0.086 to 0.140, so the offset referred to the
     input did not improve.

   An equaliser across the preamp outputs, on from the decision to the next rising edge, sped the
   recovery but put dac_settling_hot at 0.29 LSB on the schematic. Within the 45 uW budget, more
   gain or a larger latch input slows the recovery from 200 mV of history, and a larger pair costs
   attenuation, so the untrimmed row stays listed and the offset is removed by calibration.

Lost decision after 200 mV of history on the extracted layout
   The first attempt above passed on the schematic and lost the +1 mV decision once extracted.
   During a -200 mV trial the starved load side rises to about 1.04 V and slews back at 8.75 uA
   into the larger output capacitance of the wider pair, the larger latch input and the longer
   load, and at the strobe the outputs still stood at -6.7 mV. Adding 25 to 40 fF to each preamp
   output of the schematic reproduced it, so schematic candidates are now screened with 40 fF on
   each preamp output.

Forty draws cannot rank close designs
   On the same seeds the sets read 0.999 mV for the present design and 1.142 mV for the doubled
   pair, while the gate shifts gave 1.22 and 1.03 mV. Designs this close are compared by their
   gate-shift sensitivities, and the 40-draw figure is taken only as the row's reading.

Capacitor DAC
-------------

Top-plate restore too slow
   With the planned 6/0.5 LVT gate, top_restore_tau_ns was 4.18 ns at ss_1v71_m40C against 3 ns.
   The top plate carries about 1.5 pF with the comparator, and the gate is about 2.8 kohm there.
   The gate is now 10/0.35, the shortest pfet_01v8_lvt, for 2.2 to 2.4 ns.

Top-plate charge injection
   The top plate landed 3 to 4.5 mV below vcm at every corner, -1.1 to -1.4 LSB at the input,
   because the NMOS of the top gate carries more channel charge than the PMOS. Half-size dummy
   devices on the top plate, with the NMOS width set by simulation, take the charge back. The
   residue is +0.13 to +0.36 LSB.

Duplicate device names
   The first cap_dac netlist named the devices of an inverter and of a transmission gate alike
   (``MN_tapN``), two instances of one name in one subcircuit. It was caught by reading the netlist,
   and the inverters are now named ``MN_inv_`` and ``MP_inv_``.

Settling reference with a history offset
   The first dac_settling bench compared a measured pass with a held pass that sampled after a
   different history, and their sampled offsets differed by about 100 uV. A first pass now gives
   both the same history.

Top-plate droop taken for settling error
   With the first comparator, dac_settling read 0.078 LSB in trial B6 at ff_1v89_85C against the
   0.05 LSB budget (``make corners`` at commit f2c7663). A hand run of that deck with extra
   measures gave -158.595, -158.642, -158.714 and -158.801 mV against vcm at the four strobes of
   the held B6 trial, and -158.609 mV in the measured pass. The DAC had therefore settled at the
   first strobe, and the held reference drooped by 0.05 to 0.09 mV a cycle at 85 C. Carrying the
   last held strobe back by the slope of the last two (the bench at commit e228315) gave 0.027 LSB
   at ff but 0.042 LSB at tt, where vcm moved by 20 uV between strobes and the extrapolation
   tripled it, so that reference was dropped. With the larger comparator of commit 62b549f the
   plain bench reads 0.018, 0.011 and 0.027 LSB at tt, ss_1v71_m40C and ff_1v89_85C
   (``make corners``). The droop is not leakage. An operating point of cap_dac and the
   comparator at ff_1v89_85C with both gates off draws 7.8 pA from top and the same from
   top_replica, about 0.2 uV a cycle on either node and common to both. The held pass strobed
   the comparator four times a trial, and its kickback is what moved the floating nodes (see
   the next notes).

Replica injection set by the input source
   With top_replica sampled through an exact copy of the top-plate gate and its dummies, the
   systematic offset at the input was -0.34, -0.11 and -0.62 LSB at tt, ss_1v71_m40C and
   ff_1v89_85C (comparator_offset without mismatch, schematic). At the release the array's
   bottom plates sit behind the 1 kohm input source, so the top plate swings further during the
   gate's edge and keeps a different share of the channel charge than the ring, whose bottom
   plates sat on vss. With a 1 ohm source the two nodes differed by 0.12 mV instead of 0.81 mV.
   Slower gate edges and a PMOS sized for equal channel charge did not change the difference. A
   replica NMOS dummy widened from 5.4 to 5.95 um centred tt (-0.004 LSB) but left +0.10 and
   -0.13 LSB at ss_1v71_m40C and ff_1v89_85C. The ring's bottom plates now have their own
   network of about 1 kohm (res_high_po_0p69, 2 um) and 0.2 pF (a 10 x 10 um MIM) to vss, which
   gives +0.021, +0.017 and +0.053 LSB. Both gates stay exact copies. The network is matched to
   the 1 kohm source of the column, so a 100 ohm source gives +0.19 LSB and a 10 kohm source
   -0.03 LSB at tt (``--at source=...``).

Kickback integrated on the floating replica
   With top_replica on the comparator's inn, dac_settling read 0.187 LSB at tt, all of it a
   drift of top_replica in the held pass, which strobed four times a trial and so collected
   about 38 uV of kickback a strobe more than the measured pass. The held trials now keep the
   strobe off (quiet) until their last cycle, so both passes strobe once a trial, and the row
   reads 0.009 LSB at tt.

Comparator delay bench released on a stiff source
   The first comparator_delay with top_replica on inn released both plates with the bottom
   plates on the 50 ohm stepped source. Once the replica had its own bottom-plate network, that
   left -0.58 mV between the nodes at tt and turned the +1 mV step into +0.41 mV, lost at
   ff_1v89_85C. The bench now samples through the 1 kohm input as the converter does and steps
   the bottom plates from the trial source, and it prints the input difference at each strobe.

Sub-DAC tap slow at 85 C with high-resistance passives
   ``make crossings`` at commit 064a320 read 0.052 and 0.053 LSB of dac_settling at 85 C and
   1.71 V with slow or fast transistors and high-resistance passives, against 0.05 LSB, mostly in
   B2, where tap 4 of the string (about 25 kohm of source resistance) first drives the sub-DAC
   unit. The string's resistors are now 16 um long instead of 25.4 um (about 7.9 kohm each at
   tt, 5 uW more from vref), and the two cases read 0.042 and 0.031 LSB. The slow case is held by
   the own row dac_settling_hot.

Comparator recovery seen on the top plate
   With an early comparator, dac_settling read 0.13 to 0.17 LSB in B6 at tt, because the
   preamp's starved diode load was still recovering and coupled onto the top plate. The final
   comparator reads 0.016 LSB there (``make corners`` at commit f2c7663).

Bench measure of a node difference
   In a sign-off deck, ``.meas ... find v(top,vcm)`` gave "no such vector" and voided the run. The
   benches take two ``find`` measures and a ``param`` difference.

Trim read at vref failed at the slow corner
   The first calibration bench calibrated and took the trip with the input at vref. At
   ss_1v71_m40C the calibrated offset was -0.13 to -0.32 LSB on nine draws, while tt and ff stayed
   within 0.055 LSB (commit 415ea44). Untrimmed, the slow corner's offset moves from -0.005 LSB at
   0.4 V to -0.135 LSB at 0.8 V, because B7's switch error grows with the input there, and a
   release with the plates left on the input cannot see that part. The bench now takes the trip on
   a trial that grounds every plate with the input near ground, the offset of the transfer curve,
   and the input-dependent part is a gain error that no offset trim removes.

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

Negative setup slack on top_en
   The first flow run gave -14.96 ns of setup slack on top_en, because the output delay measured
   from the rising edge also covered top_en, whose fall is launched by the falling-edge flip-flop.
   top_en now has its own output budget of 2 ns before the rising edge that moves the bottom
   plates.

Empty route report read as clean
   The detailed router writes an empty 5_route_drc.rpt when it finds no violation, so an empty
   report could not be told from a broken one. The flow script also requires the router's last
   violation count in its log and fails when either is missing.

Kit instance named cell
   slang stopped at the controller's clock gate with "expected a declaration name", because
   ``cell`` is a keyword of SystemVerilog configurations and the kit cell's instance had that
   name. The kit instances are now named ``kit``.

Constant selects in always_comb
   Icarus 13 printed a "sorry" for every constant bit select of tap_en inside an always_comb
   block and made the block sensitive to the whole vector. The next tap and the trial chain of
   the controller are now continuous assignments, which compile without a message.

top_en could not rise again while sample stayed high
   With ``top_en = sample & !released`` the top plates could not be restored between two
   calibration steps, because sample stays 1 through the calibration. top_en is now
   ``strobe_hold & !released``, which equals the old enable in conversion.

A calibration step started bit trial B7
   in_s1 keeps toggling through the calibration, and its first version started B7 from the
   step's release cycle, which set ref_en[4] while sample was 1 (a DR-1 breach).
   The trial start is now masked while calibrating.

One-code tracking left too much spread
   A search that moved the trim one code at every decision ended about 1.3 codes from the balance
   point, which put too many draws above 0.1 LSB at the fast corner's decision noise. The fine
   stage now moves one code only after eight net votes (nine downwards).

Coarse search errors outran the vote stage
   At 0.116 LSB of decision noise the halving search left up to 8 codes of error (99.9th
   percentile of a seeded study), and eight votes a code were too slow to walk it back in the
   remaining steps. Ten one-code steps now follow the halving search before the vote stage.

The model's stall check fired during calibration
   The model run stops when ready has not risen for too long, and the 126 calibration cycles have
   no ready. The check is skipped while calibrating, and the calibration has its own 128-cycle
   bound.

The trim search loaded comp with nine more gates
   The calibration logic read comp in nine places, which would have added their gate load to the
   comparator's output. The search reads comp through one buf_1, so comp still drives the twelve
   conversion gates and that buffer.

Whole converter
---------------

Power of the calibration logic
   The calibrated mode raised the power at tt from 119.8 to 128.4 uW (``signoff sim
   signoff/adc.toml adc_dc --corner tt`` at 351b245 on a probe copy of the converter with a
   zero-volt source in each block's supply). The controller went from 41.5 to 48.6 uW, because its
   third clock gate and the calibrating flip-flop run on the free clock and the conversion
   registers now also drive the calibration logic's gates. The clock buffer went from 6.8 to
   7.4 uW with those two clock loads, and cap_dac's drivers from 3.4 to 4.4 uW, because the
   trim's delayed top_en and sign mux switch twice a conversion. The comparator (45.4 uW), the
   strobe gate (1.5 uW), the bias branch (9.0 uW) and vref (12.1 uW) did not move. The total stays
   within the specification's 200 uW and is 8.4 uW above the design's 120 uW.

Transient time of adc_dc
   The first adc_dc run at tt, with a 0.1 ns print step and the default solver, took 24 min 48 s
   of CPU before it was stopped. ngspice caps its internal step at the print step, so the step is
   now 1 ns, and ``.options klu`` is set. On the first 0.8 us of the bench the three settings gave
   the same two codes in 2 min 26 s (1 ns, KLU), 3 min 16 s (1 ns, default solver) and over
   3 min (0.1 ns, KLU).

CI time with the model benches
   With model_agreement, CI runs six whole-converter transients. ``bash .ci/run`` on a fresh
   clone of 57be042 took 47 min 31 s, and signoff started model_agreement only 17 min in, after
   the 40 offset draws and the 300 model draws had been handed out, because it runs benches in
   the order of the locked rows, whatever the order of the benches. The offset sigma moved to
   the comparator alone and the front-end bench went to ten steps, which took about 100
   CPU-minutes out of the run. adc_dc now runs the transient once a corner and the model after it
   on the same inputs, and model_agreement reads its figure.

Top-plate charge lost to the time step
   The 1 ns and 0.1 ns runs above disagreed by 3 LSB (codes 5 and 133 against 2 and 130 for
   inputs at the centres of codes 0 and 128). ngspice's default charge tolerance of 10 fC is 9 mV
   on the 1.1 pF top plate, so the step control never saw the charge that coarse steps lost. With
   ``chgtol=1e-16`` for every run the 1 ns run gave 2 and 130, as the 0.1 ns run did, in 5 min 8 s.

Offset sigma read from two sets of draws
   The offset bench moved to the comparator alone (plate-sized MIM capacitors floating on
   10 Mohm, a step on one bottom plate), because the bisection on the sampled front end took 150
   to 190 s a draw on a loaded machine, about 110 CPU-minutes for the 40 draws of every CI run.
   On five seeds whose decks put the comparator and its bias first, so that both benches drew
   the same mismatch, the two benches agreed within 30 uV. Over seeds 1 to 40 the comparator
   alone read 1.00 mV of sigma with the comparator first in the deck and 1.48 mV with it after
   the plates and kit cells. The threshold shift of every one of the comparator's 41 devices had
   the same sigma in both orders within the spread of 40 draws, and no two were correlated by
   more than 0.56, so the gap is the spread of a 40-draw estimate with a few large draws, not a
   fault of the draws. The comparator stays first, so that a seed gives the bench and the
   model's block-parameter deck the same draw. Read the 1.0 mV stretch row with that spread in
   mind.

Benches
-------

Sub-DAC unit left on tap 0
   The first comparator_offset moved 31 units from the input to the trial level and the sub-DAC
   unit from the input to tap 0, a step of 0.6 V on one unit, so the top plate sat 15.6 mV low
   and every trial gave the same decision. The sub-DAC unit now takes the trial level too.

Control variable named like a node
   In the same bench a loop counter called step printed the whole vector of the circuit node
   step, and the log grew to 20,000 lines. The counter is now count and the node trial_level.

Strobe-length fault without a drawable slip
   The planted fault that drew the strobe switch 1.5 um long changed only the schematic. Once the
   comparator was drawn, the converter benches simulated its layout, and the same slip in the
   layout script left the switch's source and gate unconnected, so LVS failed before any bench
   ran. The fault is now the latch inputs drawn as pfet_01v8 in place of pfet_01v8_lvt, in the
   schematic and the layout alike, which matches in LVS and gives 11.2 ns at ss_1v71_m40C.

Front-end offset bench cut to ten steps
   front_end_offset keeps the bisection of the sampled front end for the systematic offset at
   each corner. Ten steps over +-16 mV leave 31 uV at the input (0.01 LSB). They took 79 s at
   tt, so fourteen steps would take about 110 s at that rate, and the offset at the input read
   0.035 LSB against 0.032 with fourteen.


Trim step read at half its size
   The trim bench started as a copy of front_end_offset, which ties cap_dac's vref pin to the trial
   level of 0.4 V, and the trim's drivers step from that pin. The trim bench drives the pin from
   the real vref and runs a true B7 trial.

Results lost between transients
   In the calibration bench, vectors assigned in one transient's plot were gone after the next
   transient, ``compose`` read a leading minus as a subtraction, and ``alter @source[pwl]`` inside
   ``foreach`` did not substitute. Results are kept in the const plot, and each alter is written
   out.

Layout
------

MIM bottom-plate spacing
   The first cap_dac pitch of 6.3 x 5.4 um broke the 1.2 um spacing of the MIM bottom plates
   (capm.2b). The units are turned 90 degrees on a 5.6 x 7.0 um pitch, which also brought the
   block from 37.7 to 35.6 um wide.

Bottom-plate contacts with no cut
   The generator's via3 on the MIM bottom plate is 0.17 um wide, under the 0.32 um minimum, so
   Magic wrote no cut and every unit's contact strip floated in extraction. A full-width via3 is
   painted over each strip.

Weight error from the ring
   The first placement read 0.113 LSB of weight error at tt, because all four corners and six of
   eight end places of the inner array belonged to bit 4. A unit beside the ring loses up to
   0.31 fF of coupling to the top plate. Sharing corners, sides and ends by weight brought the
   error to 0.030 to 0.041 LSB.

Replica resistor's guard ring too close
   The first R_replica failed Magic's full rules in 81 places (poly.9), because the script's
   generic device settings overrode the resistor generator's own spacing and put the guard ring
   0.2 um from the poly. The resistor now takes ``res_diff_spacing 0.48``.

Replica capacitor's plate contact without a cut
   The via3 first drawn on C_replica's bottom-plate strip was 0.30 um tall, too short for a
   cut, so the strip floated with 0.46 fF to replica_bottom while LVS still matched. It is
   0.32 um, as on the units.

Devices placed by their bounding box
   The generator centres a device's bounding box, not its diffusion, so comparator devices with
   gate contacts on one side were drawn about 0.16 um off and broke the diffusion-to-tap
   spacing. Devices are placed by their measured diffusion centre.

Comparator decision lost to clock coupling
   The clock track first ran beside out_n only (0.78 fF against 0.10 fF on out_p), and the
   extracted comparator lost its -1 mV decision at every corner. The clock now crosses both
   outputs equally (1.02 and 0.99 fF).

Loads left unsplit
   The diode loads M4 and M5 are single 1.2 x 4 um fingers, mirrored with end dummies rather than
   interleaved. Split into 0.6 um fingers they fall into another model bin, which raised the gain
   from 4.65 to 4.90 and moved the preamp output by 23 mV at ss_1v71_m40C.

Transient tolerances of adc_dc
   The top plate and top_replica float during the bit trials, so every Newton error stays on
   them as charge. adc_dc sets ``.options reltol=1e-4 trtol=70`` on top of ``chgtol=1e-16`` and
   KLU, which tightens Newton convergence tenfold and leaves the step count where the default left
   it. The first 1.2 us of the bench were compared with a run of 0.1 ns maximum step and reltol
   1e-4, on v(top) - v(top_replica) at all 28 strobes and on the power over conversions 1 and 2,
   by hand runs of the deck that ``signoff sim signoff/adc.toml adc_dc`` writes, at the sources of
   commit e0c36fa. On the extracted cap_dac and comparator the setting stayed within 9.5 uV and
   0.055 % at tt and within 10.3 uV and 0.058 % at ss_1v71_m40C, with the same codes. The default
   tolerances gave 82 uV at tt on the schematic core. ``trtol=20`` halves the time but moved the
   power by +0.10 % at tt and -0.13 % at ss_1v71_m40C (and the strobes by 67 uV on the schematic
   core), so the earlier 13 min 27 s with trtol = 20 does not hold for this converter. A 3 or
   5 ns maximum step, ``chgtol=1e-15`` and ``bypass=1`` moved the strobes by 31 uV to 1 mV, and
   bypass changed a code. No setting that passes runs faster than the default, so one adc_dc run
   at tt costs about 22 min of CPU on the extracted core (24 min 41 s of wall time on a loaded
   machine), above the 15 min aim. About 65 % of the time points fall within 50 ps of the clock
   edges.

Trim step lost on extraction
   The trim step fell 9 % from the schematic to the extracted layout, the bit weights were off by
   up to 4 %, and the two zero codes differed by 0.007 LSB, because trim_x's metal5 riser ran over
   the bit slices and picked up the drive and trim_step lines. The riser now runs beside the
   slices, and C_couple went from 2.3 to 2.4 um to bring the step back to 0.045 LSB.

Trim rows shorted and too close
   The first drawn trim shorted trim_step to vss where slots of the two row groups met at the same
   x, had metal3 spacing errors where slice slots crossed the lower rows, short via1 enclosures on
   the 0.42 um devices, metal3 corner spacing between port via stacks, and bit bottoms shorted by a
   bus order written top-down but built bottom-up. The slice grid is offset by 0.1 um with a
   channel between the groups, via1 is at least 0.32 um tall, the ports sit on a 0.43 um pitch and
   the tracks on 0.85 um, and the bus order runs from the bottom. In Magic Tcl, ``trim[6]`` inside
   ``[list]`` is taken as a command and must be escaped.

Model
-----

Replica coupling measured with the clock high
   The block-parameter deck reads alpha by .ac with the comparator biased and its clock high, as
   it is while the DAC settles, and gets 0.069 to 0.088 over the corners, against 0.080 to 0.095
   from the sampling bench, which reads the replica's share of a step with the latch strobing.
   The switch error of each trial is measured against the deck's own alpha at that trial's
   strobe, so the model's input to the comparator at the strobes agrees with the transient
   whichever alpha is used.

Reference drop in the error slope
   The switch error of every trial falls by about 0.6 mV per volt of input. The string draws
   about 12 uA through vref's 50 ohm, so the array's reference sits 0.6 mV below the 0.8 V that
   the parameter file gives, and the slope terms carry that gain error.

Leakage hidden by gmin
   At ngspice's default gmin of 1e-12 S, gmin alone passed 0.7 pA from each floating plate, more
   than the kit's own junction leakage at 27 C and below. The droop is now read from one
   operating point with gmin at 1e-15 S, and is at most 0.23 uV over a conversion.

One instance of each block
   Every copy of a cell draws its own mismatch, so a deck with one cap_dac for each capacitance
   would have measured several arrays. The deck keeps one instance of each block and changes
   its states with alter, and the comparator alone is built as a second circuit whose first two
   instances draw the same mismatch as in the first (the deck checks the preamp imbalance of
   both).

Parameter file read one character at a time
   Icarus has no associative arrays and no string getc, and reading numbers character by
   character made the parameter reader the slowest part of a model run. Numbers are now read with
   $sscanf, whose trailing string field also rejects leftover text, nan and inf.

Comparator input bent at large residues
   The first strobe-by-strobe comparison of adc_dc with the model (``signoff sim
   signoff/adc.toml adc_dc --corner tt`` at commit cec5d29) read the plates 5.24 LSB below the
   model at the B7 strobe of code 252 (-125 LSB of residue) and 2.6 LSB below it at the B7 strobe
   of code 3 (+125 LSB), while every strobe within 16 LSB of the input agreed within 0.06 LSB.
   Once a residue steers the input pair, the pair's gate capacitance and the source node's
   coupling into top_replica leave their small-signal values, which the charge equation and
   alpha hold. The block-parameter deck now converts the centres of codes 255 and 0 along their
   own paths after its two conversions and reads the plates at B7 to B4 (residues of 16 to 128
   LSB of each sign). The model adds the shift measured there, joined through (0, 0). Straight
   lines between the points still missed by 0.56 LSB at -99 LSB, so a cubic that never overshoots
   the points joins them, and the largest difference fell to 0.137, 0.104 and 0.170 LSB at tt, ss_1v71_m40C and
   ff_1v89_85C (the transient of cec5d29 against the deck of 9728514 at tt, and ``signoff sim
   signoff/adc.toml adc_dc --corner ss_1v71_m40C,ff_1v89_85C`` at 9728514). What remains is
   memory. The same +64 LSB residue reads up to 0.17 LSB apart when it is met fresh at B7 (codes
   63 and 64) and when it follows +128 LSB at B6 (the deck's bend pass), and the model has no
   state for it. The strobes within 4 LSB of the input, which decide the code, stayed within
   0.06 LSB at every corner, so they are held to 0.1 LSB and every strobe to 0.2 LSB.

Cubic bend slow in Icarus
   Evaluating the cubic at every decision made a 16,640-conversion ramp about 20 % slower. The
   model now samples the cubic at 1025 points when it reads its parameters and interpolates
   between them, which costs about 6 % over a model without the bend (best of three hand runs of
   the ramp through kompensation.model.convert, 6.36 s against 5.97 s, at commit 8cdd17a against
   the model of cec5d29).

Controller cells in the block-parameter deck
   With the twelve extracted kit cells that read comp placed in the block-parameter deck, as in
   the comparator benches, one draw's deck took 34.8 s against 21.4 s (``signoff sim
   signoff/adc.toml model_linearity --corner tt --samples 0`` on the sources of 0359b91, with and
   without the cells). The deck now carries their 25.5 fF
   of input capacitance from the kit's typical Liberty as one capacitor, in place of the 2 fF
   that stood in for a single flip-flop input.

dac_settling three times slower with every trial judged
   Judging all eight trials on six paths, each converted three times (a history pass, a pass at
   one cycle a trial and one at four), took the bench from 56 to 182 clock cycles and from 4 min
   41 s to 13 min 8 s at tt (``signoff sim signoff/adc.toml dac_settling --corner tt`` at commit
   3694e47), and its four runs ended CI 12 minutes after every other bench. The history pass read
   within 0.001 LSB of the measured one at ss_1v71_m40C and 85 C. Each path now converts once and
   holds only its judged trials for four cycles, and the plates at the first cycle's fall, where a
   conversion strobes, are compared with those at the fourth, after the same history. The bench
   is 68 cycles long, and its four runs took about 5 minutes each in ``bash .ci/run`` on a fresh
   clone of 2aac64d, with the same figures as before within 0.002 LSB.

B6 not settled after a large B7 decision at 85 C
   With every trial judged, B6 on the input at 64.5 LSB, one cycle after B7 decided on +63.5 LSB,
   reads 0.057 LSB against 0.05 at ss_1v71_m40C and 85 C (``bash .ci/run`` on a fresh clone of
   2aac64d). With the B7 strobe switched off in a hand run of the bench at 3694e47 it reads 0.011
   LSB, so the DAC has settled. The preamp's outputs are still 10 mV low in common mode at the B6
   strobe, because the 1.2/4 um diode loads recover slowly from the latch's reset at the slow
   corner and 85 C, and the recovery couples back through the input pair onto top more than onto
   top_replica. No mend is in yet. The preamp is reworked with the offset trim, and the row
   dac_settling_hot stands open until then.

Trim weights with the reference's coupling
   The trim weights from .ac held a share coupled from vref through the drivers' well and wiring,
   about 7.7 uV with every bit off. The deck measures that share and takes it from each weight.
   Against the transient bench, bit 0 still reads about 8 % high (about 0.004 LSB), which is not
   explained.

Release pass that reloaded the models
   The release pass first built a second circuit in the block-parameter deck, which reloaded the
   models and cost 4.7 s a draw. It now alters the sources of the deck's own circuit, which also
   keeps the same mismatch draw.

Calibrated offset read at mid-scale
   The model's first calibrated-offset figure took B7's trip at the mid-scale input it calibrated
   on, and read 0.108 and 0.125 LSB on two draws at tt. The residue after calibration is
   (release_error - error7) + (release_slope - slope7) vin, and slope7 is about -0.56 mV/V at the
   comparator at tt, so the figure held about 0.1 LSB of gain error at mid-scale. The figure is now
   referred to zero input as the transistor calibration bench takes it, and the trip at the still
   input is logged beside it.

Draw check that stops two drift draws at -40 C
   In the fresh-clone CI run of 351b245, model_drift stopped on two of its 40 draws (20 and 32)
   at -40 C, where the block-parameter deck's check found the comparator alone at -9.9922 mV of
   preamp imbalance against -10.0059 mV in the converter, outside its 10 uV, and took it for
   another mismatch draw. Over the 118 decks of that run the two circuits of one draw parted by up
   to 0.2 % of the imbalance at -40 C (15.8 uV at 11.7 mV), while another draw differs by
   millivolts. A hand run of that deck with reltol at 1e-6 brought the two circuits within 1 pV of
   each other but read another imbalance and offset, whose ratio no longer matched the preamp's
   gain, so the cause is not known. The check is kept at 10 uV, the two draws give no figure, and
   the case stands in signoff/pending with the row model_drift.

Build
-----

Test case left out of the repository
   The first run of ``.ci/run`` on a fresh clone failed one pytest case, because ``*.raw`` in
   .gitignore also kept out the hand-written raw file in tests/cases/ and the test read it by a
   path relative to the working folder. The case is now a .txt file, since the project commits no
   simulator output, and the test reads it by its path beside the test.

