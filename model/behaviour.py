from model.segment import EDGES

RAMP_CAPACITANCE = 100e-15    # C_L of the model's ramp; any value gives the same delay
RESET_TIME = 40e-12           # ramp discharge time constant, well inside half a period
SMOOTHING = 8e-12             # output RC, so the simulator's step control sees the edge
THRESHOLD_LAG = 5e-12         # input RC, for the same reason at the start of each ramp
SAMPLE_TIME = 2e-12           # detector's tracking time constant
STEP = 1e-12                  # XSPICE gate and bridge delays; their 1 ns default would break the loop
# The latch passes a new code this long after the output's falling crossing, once that edge is over, because
# the output's slope follows the delay and a step in the middle of the edge stalled the time step.
APPLY_DELAY = 100e-12


def digital_models(vdd):
    """Bridges and gates shared by every behavioural block, with thresholds at half the supply."""
    return f"""
.model model_adc adc_bridge in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} rise_delay={STEP} fall_delay={STEP}
.model model_inverter d_inverter rise_delay={STEP} fall_delay={STEP}
.model model_buffer d_buffer rise_delay={STEP} fall_delay={STEP}
.model model_apply d_inverter rise_delay={APPLY_DELAY} fall_delay={APPLY_DELAY}
.model model_flop d_dff clk_delay={STEP} set_delay={STEP} reset_delay={STEP} rise_delay={STEP} fall_delay={STEP} ic=0
.model model_index dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={STEP} t_fall={STEP}
"""


def _pwl_pairs(values):
    pairs = [f"{index}, {value:.3f}" for index, value in enumerate(values)]
    return ",\n+ ".join(", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def equation_delays(line, offsets):
    """B-source lines giving each edge's delay in ps from the decoded code: D = F + k*tc + R*s + b*s*(1 - s)."""
    text = []
    for edge in EDGES:
        terms = getattr(line, edge)
        lag = 1e12 * (offsets[edge] - SMOOTHING - THRESHOLD_LAG)
        text.append(f"bdelay_{edge} delay_{edge} vss v = {1e12 * terms.fixed + lag:.4f} "
                    f"+ {1e12 * terms.coarse_step:.4f}*v(k, vss) + {1e12 * terms.fine_range:.4f}*v(s, vss) "
                    f"+ {1e12 * terms.bow:.4f}*v(s, vss)*(1 - v(s, vss))")
    return "\n".join(text)


def replay_delays(replay, offsets):
    """B-source lines giving each edge's delay in ps by table, indexed by the Gray code word."""
    text = []
    for edge in EDGES:
        lag = offsets[edge] - SMOOTHING - THRESHOLD_LAG
        values = [1e12 * (value + lag) for value in replay.table(edge)]
        text.append(f"bdelay_{edge} delay_{edge} vss v = pwl(v(word, vss),\n+ {_pwl_pairs(values)})")
    return "\n".join(text)


def segment_model(line, vdd, name="segment_model", offsets=None, replay=None):
    """A code-controlled delay, t_d = C_L*V_DD/(2*I_D). Each input edge starts a ramp on C_L charged by I_D, and
    the output crosses V_DD/2 where the ramp does. I_D comes from the line's equations, or with replay from
    the delays measured on transistors. The Gray code (levels c8..c0) is taken at the output's rising edge
    and passed to the delay at its falling edge, as the transistor code latch does. offsets adds to each
    output edge's delay (seg0's input stage sees ref's slower edge)."""
    offsets = offsets or {"rise": 0.0, "fall": 0.0}
    edge_time = line.edge
    if replay is None:
        shortest = min(getattr(line, edge).fixed + offsets[edge] for edge in EDGES)
        delays = equation_delays(line, offsets)
    else:
        shortest = min(min(replay.table(edge)) + offsets[edge] for edge in EDGES)
        delays = replay_delays(replay, offsets)
    if shortest - SMOOTHING - THRESHOLD_LAG <= edge_time:
        raise ValueError("segment model: a delay is shorter than the output edge")
    bits = range(8, -1, -1)
    latch = ["acode [" + " ".join(f"c{bit}" for bit in bits) + "] [" + " ".join(f"d{bit}" for bit in bits) + "] model_adc",
             "aout [out] [out_logic] model_adc",
             "acapture_clock out_logic capture model_buffer",
             "aapply_clock out_logic apply model_apply"]
    latch += [f"acapture{bit} d{bit} capture null null p{bit} null model_flop" for bit in bits]
    latch += [f"aapply{bit} p{bit} apply null null q{bit} null model_flop" for bit in bits]
    latch.append("agray [" + " ".join(f"q{bit}" for bit in bits) + "] [" + " ".join(f"g{bit}" for bit in bits)
                 + "] model_index")
    if replay is None:
        code = []
        for first, last in ((8, 5), (4, 0)):
            code.append(f"bb{first} b{first} vss v = v(g{first}, vss)")
            code += [f"bb{bit} b{bit} vss v = v(b{bit + 1}, vss) + v(g{bit}, vss) - 2*v(b{bit + 1}, vss)*v(g{bit}, vss)"
                     for bit in range(first - 1, last - 1, -1)]
        code += ["bk k vss v = 8*v(b8, vss) + 4*v(b7, vss) + 2*v(b6, vss) + v(b5, vss)",
                 "bf f vss v = 16*v(b4, vss) + 8*v(b3, vss) + 4*v(b2, vss) + 2*v(b1, vss) + v(b0, vss)",
                 "bs s vss v = 62/(31 + v(f, vss)) - 1"]
    else:
        code = ["bword word vss v = " + " + ".join(f"{2 ** bit}*v(g{bit}, vss)" for bit in bits)]
    cl, reset = RAMP_CAPACITANCE, RAMP_CAPACITANCE / RESET_TIME
    # An inverting segment starts its rising output ramp on a falling input.
    drive = "(1 - v(high, vss))" if line.inverting else "v(high, vss)"
    rest = "v(high, vss)" if line.inverting else "(1 - v(high, vss))"
    # Above 0.9*V_DD a conductance holds each ramp, which also gives the operating point a firm solution.
    clamp = "1e-3*max(v({node}, vss) - 0.9*v(vdd, vss), 0)"
    # The output is a tanh of the ramp, scaled so that its 10-90% time is the fitted edge. A smooth edge with no
    # corners keeps each crossing off the time step; clipped edges moved by 1 to 2 ps from cycle to cycle.
    # The scale divides by the supply's value, not its node, so source stepping never divides by zero.
    scale = "v(delay_{edge}, vss)*{gain:.5f}"
    gain = 2.1972 / (1e12 * line.edge * 0.5 * vdd)
    rising = f"(v(ramp_rise, vss) - 0.5*v(vdd, vss))*" + scale.format(edge="rise", gain=gain)
    falling = f"(v(ramp_fall, vss) - 0.5*v(vdd, vss))*" + scale.format(edge="fall", gain=gain)
    newline = "\n"
    return f"""
.subckt {name} in out {' '.join(f'c{bit}' for bit in bits)} vdd vss
* INPUT THRESHOLD
* Both RCs lag an edge by exactly their time constants, which the delays leave out.
bthreshold threshold vss v = 0.5*(1 + tanh((v(in, vss) - 0.5*v(vdd, vss))/0.1))
rhigh threshold high 1k
chigh high vss {THRESHOLD_LAG / 1e3:g}

* CODE LATCH
{newline.join(latch)}

* CODE
{newline.join(code)}

* DELAY OF EACH OUTPUT EDGE, PS
{delays}

* RAMPS
crise ramp_rise vss {cl:g}
rrise ramp_rise vss 1e9
brise vss ramp_rise i = {drive}*{cl:g}*v(vdd, vss)/(2e-12*v(delay_rise, vss)) - {clamp.format(node='ramp_rise')}
+ - {rest}*v(ramp_rise, vss)*{reset:g}
cfall ramp_fall vss {cl:g}
rfall ramp_fall vss 1e9
bfall vss ramp_fall i = {rest}*{cl:g}*v(vdd, vss)/(2e-12*v(delay_fall, vss)) - {clamp.format(node='ramp_fall')}
+ - {drive}*v(ramp_fall, vss)*{reset:g}

* OUTPUT EDGE
bedge edge vss v = 0.5*v(vdd, vss)*({drive}*(1 + tanh({rising}))
+ + {rest}*(1 - tanh({falling})))
rsmooth edge smooth 1k
csmooth smooth vss {SMOOTHING / 1e3:g}
eout out vss smooth vss 1
.ends {name}
"""


def divider_model(fit, name="divider_model"):
    """ref/8 and the hold phase (the last ref cycle before clk_ctl rises), each with its fitted delay from ck's
    crossing to the output's. d_fdiv raises hold_lead ck edges ahead of clk_ctl when its i_count equals
    hold_lead. The input bridge adds STEP, and hold's bridge crosses half-way through its ramp, so both come off
    the fitted delays."""
    ramp = fit.hold_edge / 0.8
    hold_rise, hold_fall = fit.hold_rise - STEP - ramp / 2, fit.hold_fall - STEP - ramp / 2
    if min(hold_rise, hold_fall, fit.clock_rise - STEP, fit.clock_fall - STEP) <= 0:
        raise ValueError("divider model: a fitted delay is shorter than its bridges")
    return f"""
.subckt {name} ck clk_ctl hold vdd vss
ack [ck] [ck_logic] model_adc
adivide ck_logic clk_ctl divide_clock
.model divide_clock d_fdiv div_factor=8 high_cycles=4 i_count=0
+ rise_delay={fit.clock_rise - STEP:.4g} fall_delay={fit.clock_fall - STEP:.4g}
aphase ck_logic hold_logic divide_hold
.model divide_hold d_fdiv div_factor=8 high_cycles=1 i_count={fit.hold_lead}
+ rise_delay={hold_rise:.4g} fall_delay={hold_fall:.4g}
ahold [hold_logic] [hold] divide_hold_bridge
.model divide_hold_bridge dac_bridge out_low=0 out_high={fit.vdd} out_undef=0
+ t_rise={ramp:.4g} t_fall={ramp:.4g}
.ends {name}
"""


def rc_delay(source, target, delay, sections=4):
    """A delay line of buffered RC sections: each lags an edge by its time constant, and the chain's response is
    near enough symmetric that the edge keeps its shape. A transmission line did this first, and its
    breakpoints stalled the time step."""
    if delay <= 0:
        return f"e{target} {target} vss {source} vss 1"
    lines, node = [], source
    for index in range(sections):
        middle, out = f"{target}_{index}", (target if index == sections - 1 else f"{target}_b{index}")
        lines += [f"r{middle} {node} {middle} 1k", f"c{middle} {middle} vss {delay / sections / 1e3:.4g}",
                  f"e{out} {out} vss {middle} vss 1"]
        node = out
    return "\n".join(lines)


def detector_model(vdd, period, skew=0.0, name="detector_model", back=None, qualified=False):
    """pd as a track-and-hold on d, frozen by the rising edge of ck, then logic: the held level is taken into
    a flop a quarter period later, a resolving flop on the next rising edge, and a hold flop that loads on
    the falling edge while hold is high, as in the transistor detector. It samples d's level at the ck edge
    plus skew, the fitted skew of the transistor detector (or guard's core). With back, a second track-and-hold
    samples at that skew, and the sampling flop takes it while its last decision was 0: the transistor
    detector turns from 1 to 0 at skew but only back to 1 at an earlier d edge. With qualified it is the range
    guard, with ports d ck hold pd_q guard_q: pd_q takes pd's held output, and guard_q is high only where the
    held decision is high and pd_q is low."""
    samplers = [("held", skew)] + ([("held_back", back)] if back is not None else [])
    track = []
    for node, offset in samplers:
        track += [rc_delay("ck", f"{node}_ck", SAMPLE_TIME + max(offset, 0.0)),
                  rc_delay("d", f"{node}_d", max(-offset, 0.0)),
                  f"b{node}_gate {node}_gate vss v = 0.5*(1 - tanh((v({node}_ck, vss) - 0.5*v(vdd, vss))/0.1))",
                  f"c{node} {node} vss 10f", f"r{node} {node} vss 1e9",
                  f"b{node} vss {node} i = v({node}_gate, vss)*(v({node}_d, vss) - v({node}, vss))*"
                  f"{10e-15 / SAMPLE_TIME:.4g}"]
    # The held levels are read by a bridge without a band, so a decision is always 0 or 1, as the transistor
    # latch resolves it. A level held inside model_adc's band came out as x, an x decision kept itself through
    # the hysteresis logic while d was early, and the controller read it as a low pd_q.
    decide = [f".model detector_decision adc_bridge in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} "
              f"rise_delay={STEP} fall_delay={STEP}",
              "aclock_in [ck hold] [ck_logic hold_logic] model_adc"]
    if back is None:
        pick = "\n".join(decide + ["adecide [held] [next] detector_decision"])
    else:
        pick = "\n".join(decide + ["adecide [held held_back] [high_side low_side] detector_decision",
                           "alast sample last_low model_inverter",
                           "akeep [sample high_side] keep detector_and",
                           "areturn [last_low low_side] return detector_and",
                           "anext [keep return] next detector_or",
                           f".model detector_or d_or rise_delay={STEP} fall_delay={STEP}"])
    if qualified:
        ports = "d ck hold pd_q guard_q"
        output = "\n".join(["apd_in [pd_q] [pd_high] model_adc",
                             "apd_low pd_high pd_low model_inverter",
                             "aqualify [q pd_low] guarded detector_and",
                             "aout [guarded] [guard_q] detector_bridge"])
    else:
        ports, output = "d ck hold pd_q", "aout [q] [pd_q] detector_bridge"
    newline = "\n"
    return f"""
.subckt {name} {ports} vdd vss
* TRACK AND HOLD
* ck lags by the tracking time constant, so the hold instant lands on the ck crossing, plus a positive skew;
* d lags by a negative one.
{newline.join(track)}

* FLOPS
{pick}
aclock ck_logic ck_low model_inverter
aquarter ck_logic ck_quarter detector_quarter
.model detector_quarter d_buffer rise_delay={period / 4:.4g} fall_delay={period / 4:.4g}
asample next ck_quarter null null sample null model_flop
aresolve sample ck_logic null null resolved null model_flop
agate [ck_low hold_logic] hold_clock detector_and
.model detector_and d_and rise_delay={STEP} fall_delay={STEP}
ahold resolved hold_clock null null q null model_flop
{output}
.model detector_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
.ends {name}
"""
