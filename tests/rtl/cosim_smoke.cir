sabrik_ctrl through d_cosim, bias wait and acquisition steps with pd_q low and then high

* The library path is relative to the repository root, where make runs this deck.
.model ctrl d_cosim simulation="./build/rtl/sabrik_ctrl_cosim.so" delay=10p
.model osc100 d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
.model osc100q d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=90 rise_delay=10p fall_delay=10p
.model osc20 d_osc cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
.model osc768k d_osc cntl_array=[-1 1] freq_array=[0.768e6 0.768e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
.model step_up d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
.model high d_pullup load=1f
.model low d_pulldown load=1f
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* STIMULUS
* A flop that takes a 1 at the first edge of a slow oscillator gives a single
* step, rst_n at 25 ns and pd_q at 651 ns, after the bias wait. rst_n must
* stay low across the first clock edges, because Verilator starts every flop
* at zero and applies the asynchronous reset at a clock edge.
aclk_ctl 0 clk_ctl osc100
aclk_reg 0 clk_reg osc100q
aone one high
azero zero low
areset_clock 0 reset_clock osc20
areset one reset_clock NULL NULL rst_n NULL step_up
adetector_clock 0 detector_clock osc768k
adetector one detector_clock NULL NULL pd_q NULL step_up

* CONTROLLER
* The range guard reads low.
adut [clk_ctl clk_reg rst_n pd_q zero zero zero zero zero zero
+     zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+    [ma8 ma7 ma6 ma5 ma4 ma3 ma2 ma1 ma0 mb8 mb7 mb6 mb5 mb4 mb3 mb2 mb1 mb0
+     s8 s7 s6 s5 s4 s3 s2 s1 s0 sld park locked ref_lost cal_fail] ctrl

* PROBES
aprobe [ma8 ma7 ma6 ma5 park cal_fail] [g3 g2 g1 g0 vpark vfail] level

.control
set num_threads=1
tran 0.1n 800n

* Coarse code at every falling edge of clk_ctl, from Gray to binary
let failures = 0
let steps_low = 0
let steps_high = 0
let backwards = 0
let last = 0
let first_step = 0
let i = 1
while i < 80
  let t = i * 10n
  meas tran m3 find v(g3) at=$&t
  meas tran m2 find v(g2) at=$&t
  meas tran m1 find v(g1) at=$&t
  meas tran m0 find v(g0) at=$&t
  let b3 = m3 gt 0.5
  let b2 = abs(b3 - (m2 gt 0.5))
  let b1 = abs(b2 - (m1 gt 0.5))
  let b0 = abs(b1 - (m0 gt 0.5))
  let coarse = 8 * b3 + 4 * b2 + 2 * b1 + b0
  if coarse > 0 & first_step = 0
    let first_step = t
  end
  if coarse = last + 1
    if t < 651n
      let steps_low = steps_low + 1
    else
      let steps_high = steps_high + 1
    end
  end
  if coarse < last
    let backwards = backwards + 1
  end
  let last = coarse
  let i = i + 1
end
meas tran park_end find v(vpark) at=795n
meas tran fail_end find v(vfail) at=795n
let first_step_ns = first_step * 1e9

echo "cosim.first_step_ns = $&first_step_ns"
echo "cosim.steps_pd_low = $&steps_low"
echo "cosim.steps_pd_high = $&steps_high"
echo "cosim.final_coarse = $&last"
echo "cosim.cal_fail = $&fail_end"
* The bias wait is 52 clk_ctl cycles after rst_n rises at 25 ns.
if first_step < 545n
  let failures = failures + 1
end
if steps_low < 6
  let failures = failures + 1
end
if steps_high < 6
  let failures = failures + 1
end
if backwards > 0
  let failures = failures + 1
end
if last <> 15
  let failures = failures + 1
end
if fail_end < 0.5
  let failures = failures + 1
end
if park_end < 0.5
  let failures = failures + 1
end
echo "cosim.failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
