* calibration: trim search and trimmed offset of the front end

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param offset=0
.param convert=0
.param sign=0
.param bit5=0
.param bit4=0
.param bit3=0
.param bit2=0
.param bit1=0
.param bit0=0

* values for the control block
.csparam vdd_level={vdd}

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reference through its source impedance, and its level read back by the control block
vref vref_source 0 {vref}
rref vref_source vref 50
vreference reference 0 {vref}

* sub-DAC output at tap 0 through about the string's impedance
vsub sub_source 0 0
rsub sub_source sub 1k

* input at the bottom of its range, moved by the bisection, through the column's source impedance
* The trip is taken on a trial that grounds every bottom plate, so no weight error of the array
* enters it, and the trim's drivers still step from vref.
vin vin_source 0 {offset}
rin vin_source vin {source}

* trim code, held from the start as its register holds it
vtrim6 trim6_source 0 {vdd*sign}
vtrim5 trim5_source 0 {vdd*bit5}
vtrim4 trim4_source 0 {vdd*bit4}
vtrim3 trim3_source 0 {vdd*bit3}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim0 trim0_source 0 {vdd*bit0}
xbuf_trim6 trim6_source 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_source 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* release at the falling edge of the second cycle, strobe hold released at the next rising edge
* A calibration step keeps sample high, so the bottom plates stay on the input. A conversion
* drops sample at that edge and grounds every bottom plate, the sub-DAC unit on tap 0.
vreleased released_source 0 pwl(0 0 {tedge+1.5*tclk+tq-0.25n} 0 {tedge+1.5*tclk+tq+0.25n} {vdd})
vsample sample_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} {vdd*(1-convert)})
vtrial trial_source 0 pwl(0 0 {tedge+2*tclk+tq-0.25n} 0 {tedge+2*tclk+tq+0.25n} {vdd*convert})
vhold hold_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0)
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_trial trial_source 0 0 vdd vdd trial sky130_fd_sc_hd__buf_2
xbuf_hold hold_source 0 0 vdd vdd strobe_hold sky130_fd_sc_hd__buf_2

* front end with its trim
xdut top top_replica vin vref vcm sub sample top_en
+ 0 0 0 0 0
+ trial trial trial trial trial trial trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cap_dac

* comparator with its strobe gate, bias and the controller's load
xstrobe clk strobe_hold 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xbias ibias vbn vdd 0 bias
xcmp top top_replica strobe vbn comp vdd 0 comparator
xload comp vdd 0 sar_logic_comp_load

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f

.control
save v(comp) v(reference)

* Results stay in the const plot, which every transient's plot can reach.
setplot const
let code_sign = 0
let magnitude = 0
let trial_magnitude = 0
let comp_bit = 0
let search_step = 0
let low = -0.016
let high = 0.016
let count = 0
let vref_level = 0
let middle = 0

* search the trim, one calibration step a decision, sign first
* Each step is one release with the plates on the input, strobed one cycle later, and comp is read
* at 105 ns, after that strobe and before the rising edge that would end the step.
while search_step < 7
  let trial_magnitude = magnitude
  if search_step > 0
    let trial_magnitude = magnitude + 2^(6 - search_step)
  end
  let value = trial_magnitude - 2 * floor(trial_magnitude / 2)
  alterparam bit0 = $&value
  let value = floor(trial_magnitude / 2) - 2 * floor(trial_magnitude / 4)
  alterparam bit1 = $&value
  let value = floor(trial_magnitude / 4) - 2 * floor(trial_magnitude / 8)
  alterparam bit2 = $&value
  let value = floor(trial_magnitude / 8) - 2 * floor(trial_magnitude / 16)
  alterparam bit3 = $&value
  let value = floor(trial_magnitude / 16) - 2 * floor(trial_magnitude / 32)
  alterparam bit4 = $&value
  let value = floor(trial_magnitude / 32)
  alterparam bit5 = $&value
  alterparam sign = $&code_sign
  reset
  tran 50p 105n
  let const.comp_bit = 0
  if v(comp)[length(v(comp)) - 1] > vdd_level / 2
    let const.comp_bit = 1
  end
  echo "calibration step $&search_step: sign $&code_sign magnitude $&trial_magnitude comp $&comp_bit"

  * comp high at zero means the trim must raise top_replica, sign 0
  * A magnitude bit is kept when comp differs from the sign.
  if search_step = 0
    let const.code_sign = 1 - comp_bit
  else
    if comp_bit ne code_sign
      let const.magnitude = trial_magnitude
    end
  end
  let const.search_step = search_step + 1
end
echo "calibration code: sign $&code_sign magnitude $&magnitude"

* bisect the trimmed trip over +-16 mV of input around ground, one decision a trial
* comp at the end of the run, past the edge that ends the trial, holds its strobe's decision. comp
* is high while the input lies below the trip.
let value = magnitude - 2 * floor(magnitude / 2)
alterparam bit0 = $&value
let value = floor(magnitude / 2) - 2 * floor(magnitude / 4)
alterparam bit1 = $&value
let value = floor(magnitude / 4) - 2 * floor(magnitude / 8)
alterparam bit2 = $&value
let value = floor(magnitude / 8) - 2 * floor(magnitude / 16)
alterparam bit3 = $&value
let value = floor(magnitude / 16) - 2 * floor(magnitude / 32)
alterparam bit4 = $&value
let value = floor(magnitude / 32)
alterparam bit5 = $&value
alterparam sign = $&code_sign
alterparam convert = 1
while count < 10
  let const.middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 50p 114n
  let const.vref_level = v(reference)[0]
  let const.comp_bit = 0
  if v(comp)[length(v(comp)) - 1] > vdd_level / 2
    let const.comp_bit = 1
  end
  if comp_bit = 1
    let const.low = middle
  else
    let const.high = middle
  end
  echo "bisection step $&count: trial $&middle V gives comp $&comp_bit"
  let const.count = count + 1
end
echo "trip between $&low V and $&high V, vref $&vref_level V"
.endc

.end
