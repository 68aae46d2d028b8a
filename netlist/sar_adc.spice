* sar_adc converter

.include ../build/sar_logic.spice

.subckt sar_adc vin vref vcm clk rst_n ibias
+ data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0] ready vdd vss

* clock buffer
* The bench clock drives only this buffer's input, and vdd pays for the clock tree.
xclkbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4

* capacitor DAC
xdac top top_replica vin vref vcm sub sample top_en
+ ref_en[4] ref_en[3] ref_en[2] ref_en[1] ref_en[0]
+ gnd_en[4] gnd_en[3] gnd_en[2] gnd_en[1] gnd_en[0] sub_en vss vss vss vss vss vss vss vdd vss cap_dac

* resistor sub-DAC
xrdac vref tap_en[7] tap_en[6] tap_en[5] tap_en[4] tap_en[3] tap_en[2] tap_en[1] tap_en[0]
+ sub vdd vss rdac

* comparator strobe, held in reset while sampling
* The latch stays idle across the edge that releases the top plate, so no kickback of random sign
* lands on the node being sampled.
xstrobe clk_buf sample vss vss vdd vdd strobe sky130_fd_sc_hd__or2_1

* comparator and bias
xcmp top top_replica strobe vbn comp vdd vss comparator
xbias ibias vbn vdd vss bias

* SAR controller
xlogic clk_buf rst_n comp sample top_en
+ ref_en[4] ref_en[3] ref_en[2] ref_en[1] ref_en[0]
+ gnd_en[4] gnd_en[3] gnd_en[2] gnd_en[1] gnd_en[0] sub_en
+ tap_en[7] tap_en[6] tap_en[5] tap_en[4] tap_en[3] tap_en[2] tap_en[1] tap_en[0]
+ data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0] ready vdd vss sar_logic

* estimated wire loads between blocks
* Each block is drawn on its own and the routes between blocks are not, so each net between blocks
* carries a wire estimate of about 0.1 fF/um of route.
cw_top top vss 4f
cw_replica top_replica vss 4f
cw_strobe strobe vss 3f
cw_sub sub vss 3f
cw_comp comp vss 2f
cw_vbn vbn vss 2f
cw_clk clk_buf vss 15f
cw_sample sample vss 6f
cw_top_en top_en vss 4f
cw_ref4 ref_en[4] vss 6f
cw_ref3 ref_en[3] vss 5f
cw_ref2 ref_en[2] vss 4f
cw_ref1 ref_en[1] vss 4f
cw_ref0 ref_en[0] vss 4f
cw_gnd4 gnd_en[4] vss 6f
cw_gnd3 gnd_en[3] vss 5f
cw_gnd2 gnd_en[2] vss 4f
cw_gnd1 gnd_en[1] vss 4f
cw_gnd0 gnd_en[0] vss 4f
cw_sub_en sub_en vss 4f
cw_tap7 tap_en[7] vss 3f
cw_tap6 tap_en[6] vss 3f
cw_tap5 tap_en[5] vss 3f
cw_tap4 tap_en[4] vss 3f
cw_tap3 tap_en[3] vss 3f
cw_tap2 tap_en[2] vss 3f
cw_tap1 tap_en[1] vss 3f
cw_tap0 tap_en[0] vss 3f
.ends sar_adc
