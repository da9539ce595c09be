from model.segment import decode_word

RAMP_CAPACITANCE = 100e-15    # C_L of the model's ramp; any value gives the same delay
RESET_TIME = 40e-12           # ramp discharge time constant, well inside half a period
SMOOTHING = 8e-12             # output RC, so the simulator's step control sees the edge
THRESHOLD_LAG = 5e-12         # input RC, for the same reason at the start of each ramp
SAMPLE_TIME = 2e-12           # detector's tracking time constant
STEP = 1e-12                  # XSPICE gate and bridge delays; their 1 ns default would break the loop


def digital_models(vdd):
    """Bridges and gates shared by every behavioural block, with thresholds at half the supply."""
    return f"""
.model model_adc adc_bridge in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} rise_delay={STEP} fall_delay={STEP}
.model model_inverter d_inverter rise_delay={STEP} fall_delay={STEP}
.model model_flop d_dff clk_delay={STEP} set_delay={STEP} reset_delay={STEP} ic=0
.model model_index dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={STEP} t_fall={STEP}
"""


def _pwl_pairs(values):
    pairs = [f"{index}, {value:.3f}" for index, value in enumerate(values)]
    lines, line = [], []
    for pair in pairs:
        line.append(pair)
        if len(line) == 8:
            lines.append(", ".join(line))
            line = []
    if line:
        lines.append(", ".join(line))
    return ",\n+ ".join(lines)


def segment_model(fit, vdd, name="segment_model", offset=0.0):
    """A code-controlled delay, t_d = C_L*V_DD/(2*I_D): each input edge starts a ramp on C_L charged by I_D
    from the fitted table, and the output crosses V_DD/2 where the ramp does. The code is latched at the
    falling edge of the output, as the transistor segment's code latch does. offset is added to every
    delay (seg0's input stage sees ref's slower edge)."""
    edge_time = fit.edge / 0.8                     # linear edge with the out buffer's 10-90% time
    delay_ps = [1e12 * (fit.delay(*decode_word(word)) + offset - SMOOTHING - THRESHOLD_LAG) for word in range(512)]
    if min(delay_ps) <= 1e12 * edge_time:
        raise ValueError("segment model: a fitted delay is shorter than the output edge")
    bits = [f"c{bit}" for bit in range(8, -1, -1)]
    latches = "\n".join(f"alatch{bit} c{bit} clock null null q{bit} null model_flop" for bit in range(8, -1, -1))
    index = " + ".join(f"{2 ** bit}*v(n{bit}, vss)" for bit in range(8, -1, -1))
    cl, reset = RAMP_CAPACITANCE, RAMP_CAPACITANCE / RESET_TIME
    # Above 0.9*V_DD a conductance holds each ramp, which also gives the operating point a firm solution.
    clamp = "1e-3*max(v({node}, vss) - 0.9*v(vdd, vss), 0)"
    # The output is the ramp itself, scaled so that its edge lasts edge_time and is linear through V_DD/2.
    # The scale divides by the supply's value, not its node, so source stepping never divides by zero.
    scale = f"v({{delay}}, vss)/({{edge_ps}}*{0.5 * vdd})"
    rising = f"(min(max(v(rise, vss), 0), v(vdd, vss)) - 0.5*v(vdd, vss))*{scale.format(delay='delay', edge_ps=1e12 * edge_time)}"
    falling = f"(min(max(v(fall, vss), 0), v(vdd, vss)) - 0.5*v(vdd, vss))*{scale.format(delay='delay_fall', edge_ps=1e12 * edge_time)}"
    return f"""
.subckt {name} in out {' '.join(bits)} vdd vss
* input threshold
* Both RCs lag an edge by exactly their time constants, which the table leaves out.
bthreshold threshold vss v = 0.5*(1 + tanh((v(in, vss) - 0.5*v(vdd, vss))/0.02))
rhigh threshold high 1k
chigh high vss {THRESHOLD_LAG / 1e3:g}

* code latch, falling edge of out
aout [out] [out_logic] model_adc
aclock out_logic clock model_inverter
{latches}
aindex [{' '.join(f'q{bit}' for bit in range(8, -1, -1))}] [{' '.join(f'n{bit}' for bit in range(8, -1, -1))}] model_index
bword word vss v = {index}

* fitted delay in ps, indexed by the Gray code word
bdelay delay vss v = pwl(v(word, vss),
+ {_pwl_pairs(delay_ps)})
bdelayfall delay_fall vss v = v(delay, vss) + {1e12 * fit.fall_offset:.3f}

* ramps
crise rise vss {cl:g}
rrise rise vss 1e9
brise vss rise i = v(high, vss)*{cl:g}*v(vdd, vss)/(2e-12*v(delay, vss)) - {clamp.format(node='rise')}
+ - (1 - v(high, vss))*v(rise, vss)*{reset:g}
cfall fall vss {cl:g}
rfall fall vss 1e9
bfall vss fall i = (1 - v(high, vss))*{cl:g}*v(vdd, vss)/(2e-12*v(delay_fall, vss)) - {clamp.format(node='fall')}
+ - v(high, vss)*v(fall, vss)*{reset:g}

* output edge
bedge edge vss v = v(vdd, vss)*(v(high, vss)*min(max(0.5 + {rising}, 0), 1)
+ + (1 - v(high, vss))*min(max(0.5 - {falling}, 0), 1))
rsmooth edge smooth 1k
csmooth smooth vss {SMOOTHING / 1e3:g}
eout out vss smooth vss 1
.ends {name}
"""


def divider_model(fit, name="divider_model"):
    """ref/8 and the hold phase (the last ref cycle before clk_ctl rises), each with its fitted delay.
    d_fdiv raises hold_lead ck edges ahead of clk_ctl when its i_count equals hold_lead."""
    return f"""
.subckt {name} ck clk_ctl hold vdd vss
ack [ck] [ck_logic] model_adc
adivide ck_logic clk_ctl divide_clock
.model divide_clock d_fdiv div_factor=8 high_cycles=4 i_count=0
+ rise_delay={fit.clock_rise:.4g} fall_delay={fit.clock_fall:.4g}
aphase ck_logic hold_logic divide_hold
.model divide_hold d_fdiv div_factor=8 high_cycles=1 i_count={fit.hold_lead}
+ rise_delay={fit.hold_rise:.4g} fall_delay={fit.hold_fall:.4g}
ahold [hold_logic] [hold] divide_hold_bridge
.model divide_hold_bridge dac_bridge out_low=0 out_high={fit.vdd} out_undef=0
+ t_rise={fit.hold_edge / 0.8:.4g} t_fall={fit.hold_edge / 0.8:.4g}
.ends {name}
"""


def detector_model(vdd, period, skew=0.0, name="detector_model"):
    """pd as a track-and-hold on d, frozen by the rising edge of ck, then logic: the held level is taken into
    a flop a quarter period later, a resolving flop on the next rising edge, and a hold flop that loads on
    the falling edge while hold is high, as in the transistor detector. It decides 1 (add delay) when d's
    edge comes before ck's plus skew, the fitted skew of the transistor detector."""
    lag = SAMPLE_TIME + max(skew, 0.0)
    d_delay = max(-skew, 0.0)
    d_line = (f"td d d_late vss d_late vss z0=50 td={d_delay:.4g}\nrdterm d_late vss 50"
              if d_delay > 0 else "rdlate d d_late 1")
    return f"""
.subckt {name} d ck hold pd_q vdd vss
* track and hold
* The ck RC lags by the tracking time constant, so the hold instant lands on the ck crossing.
{d_line}
rck ck ck_late 1k
cck ck_late vss {lag / 1e3:.4g}
bgate gate vss v = 0.5*(1 - tanh((v(ck_late, vss) - 0.5*v(vdd, vss))/0.02))
chold held vss 10f
btrack vss held i = v(gate, vss)*(v(d_late, vss) - v(held, vss))*{10e-15 / SAMPLE_TIME:.4g}
rheld held vss 1e9

* flops
aconvert [held ck hold] [held_logic ck_logic hold_logic] model_adc
aclock ck_logic ck_low model_inverter
aquarter ck_logic ck_quarter detector_quarter
.model detector_quarter d_buffer rise_delay={period / 4:.4g} fall_delay={period / 4:.4g}
asample held_logic ck_quarter null null sample null model_flop
aresolve sample ck_logic null null resolved null model_flop
agate [ck_low hold_logic] hold_clock detector_and
.model detector_and d_and rise_delay={STEP} fall_delay={STEP}
ahold resolved hold_clock null null q null model_flop
aout [q] [pd_q] detector_bridge
.model detector_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
.ends {name}
"""
