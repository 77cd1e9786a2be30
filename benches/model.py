"""Model fit from block runs, checked against a pixel code sweep of the analog top level."""

import csv
import math

from cleandot import cpu, model
from cleandot.exposure import LEAD_S, TAIL_S
from cleandot.measure import integral, read_wrdata
from cleandot.spice import deck, environment, rows, run, seeds

HEADROOM_V = 1.3
SUPPLY_STEP_V = 0.3
SLOPE_HEADROOMS = (0.8, 1.6)
KNEE_HEADROOMS = (0.1, 0.25)
PULSE_START_S = 200e-9
PULSE_STOP_S = 400e-9
LED_V = model.LED_V
CHANNELS = range(8)
CODES = range(16)
SWEEP_RANGE = 1

DC_OPTIONS = """* KLU with noopiter, as in the DC fixture: gmin stepping ends every operating point of these decks
.options klu noopiter
"""

# Range pin and chip code 8 through the static pins' 10 kohm
STATIC_PINS = """Rrange range_s RANGE 10k
Ect3 ct3_s 0 VDDA 0 1
Rct3 ct3_s CT3 10k
Rct0 CT0 0 10k
Rct1 CT1 0 10k
Rct2 CT2 0 10k
"""

REFERENCE = DC_OPTIONS + """* reference chain into the core, both channel outputs held at the reference headroom
Vvdda VDDA 0 {vdd}
Vvbg vbg_s 0 1.23
Rvbg vbg_s VBG 1k
Erange range_s 0 VDDA 0 1
""" + STATIC_PINS + """Xvtoi VDDA 0 VBG RANGE IREF0 vtoi
Xchipdac VDDA 0 IREF0 IREF CT0 CT1 CT2 CT3 chipdac

* channel 0 at pixel code 0, channel 1 at code 8
Ept1 pt1_s 0 VDDA 0 1
Rpt1_3 pt1_s PT1_3 10k
Rpt1_0 PT1_0 0 10k
Rpt1_1 PT1_1 0 10k
Rpt1_2 PT1_2 0 10k
Rpt0_0 PT0_0 0 10k
Rpt0_1 PT0_1 0 10k
Rpt0_2 PT0_2 0 10k
Rpt0_3 PT0_3 0 10k
Xcore VDDA 0 IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1 cleandot_core
Vid0 ID0 0 {id_v}
Vid1 ID1 0 {id_v}
"""

REFERENCE_POINT = """alter @erange[gain] = {range_hi}
alter vvdda dc = {vdda}
alter vid0 dc = {id_v}
alter vid1 dc = {id_v}
op
let dacin = abs(@m.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[id])
let dacout = @m.xchipdac.xfixedc.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xchipdac.xbit0c.msky130_fd_pr__nfet_g5v0d10v5[id]
let dacout = dacout + @m.xchipdac.xbit1c.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xchipdac.xbit2c.msky130_fd_pr__nfet_g5v0d10v5[id]
let dacout = dacout + @m.xchipdac.xbit3c.msky130_fd_pr__nfet_g5v0d10v5[id]
let first = i(vid0)
let second = i(vid1)
echo "reference {range_hi} {vdda} $&dacin $&dacout $&first $&second"
"""

CHANNEL = DC_OPTIONS + """* master fed with the measured IREF, one channel held at a headroom, one steered into the LED load
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Iiref IREF 0 {iref}
Xmirror VDDA 0 IREF VGP VCP mirror
Ept pt_s 0 VDDA 0 1
Rpt3 pt_s PT3 10k
Rpt0 PT0 0 10k
Rpt1 PT1 0 10k
Rpt2 PT2 0 10k
Xheld VDDA 0 VGP VCP PT0 PT1 PT2 PT3 IDH chsrc
Vidh IDH 0 {id_v}
Xsteered VDDA 0 VGP VCP PT0 PT1 PT2 PT3 IDS chsrc
Von on_s 0 dc {vddl} PWL(0 0 {rise_a}n 0 {rise_b}n {vddl} {fall_a}n {vddl} {fall_b}n 0 {stop}n 0)
Ron on_s ON 50
Xswitch VDDA VDDL 0 ON IDS OUT outsw
Cpad OUT 0 5p
Rled OUT led 200
Vled led 0 {vled}
.tran 0.1n {stop}n 0 0.5n
"""

CHANNEL_POINT = """alter iiref dc = {iref}
alter vidh dc = {id_v}
op
let held = i(vidh)
let steered = i(vled)
let drop = v(ids) - v(out)
echo "channel {range_hi} {headroom} $&held $&steered $&drop"
"""

CHANNEL_PULSE = """alter iiref dc = {iref}
save time i(vled)
run
set wr_singlescale
set wr_vecnames
wrdata edge_{range_hi}.dat i(vled)
"""

# The sweep starts from the running state at mid codes (cleandot.spice.seeds), so Newton's direct attempt stays on and
# each code continues from the last; without the seeds every point would end in gmin stepping.
SWEEP_PINS = """.options klu

* supplies, reference and static pins, every pixel code set from the swept voltage on node code
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Vvbg vbg_s 0 1.23
Rvbg vbg_s VBG 1k
Erange range_s 0 VDDA 0 {range_hi}
""" + STATIC_PINS + """Vcode code 0 0
Von on_s 0 {vddl}
"""


def sweep_body(env):
    lines = [SWEEP_PINS.format(vdd=env["vdd"], vddl=env["vddl"], range_hi=SWEEP_RANGE)]
    for channel in CHANNELS:
        lines.append(f"Ron{channel} on_s ON{channel} 50\n")
        for bit in range(4):
            weight = 2 ** bit
            lines.append(f"Bpt{channel}_{bit} pt{channel}_{bit}_s 0 V = v(VDDA)*(floor(v(code)/{weight}+0.01)"
                         f" - 2*floor(v(code)/{2 * weight}+0.01))\n")
            lines.append(f"Rpt{channel}_{bit} pt{channel}_{bit}_s PT{channel}_{bit} 10k\n")
    pins = " ".join(f"PT{channel}_{bit}" for channel in CHANNELS for bit in range(4))
    ons = " ".join(f"ON{channel}" for channel in CHANNELS)
    outs = " ".join(f"OUT{channel}" for channel in CHANNELS)
    lines.append(f"Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3 {pins} {ons} {outs} cleandot_analog\n")
    return "".join(lines)


def sweep_control():
    lets = "".join(f"  let current{n} = i(vled{n})[index]\n" for n in CHANNELS)
    values = " ".join(f"$&current{n}" for n in CHANNELS)
    return f"""dc vcode 0 15 1
let index = 0
while index < length(v(code))
  let swept = v(code)[index]
{lets}  echo "sweep $&swept {values}"
  let index = index + 1
end
"""


def alternate_supply(vdd):
    """A second supply inside 3.0 to 3.6 V, for the supply term."""
    return round(vdd + SUPPLY_STEP_V if vdd + SUPPLY_STEP_V <= 3.6 + 1e-9 else vdd - SUPPLY_STEP_V, 3)


def fit_reference(env):
    """Gains and supply term of both ranges from the chain and the core."""
    vdd = env["vdd"]
    supplies = (vdd, alternate_supply(vdd))
    control = "".join(REFERENCE_POINT.format(range_hi=range_hi, vdda=vdda, id_v=round(vdda - HEADROOM_V, 4))
                      for range_hi in (1, 0) for vdda in supplies)
    body = REFERENCE.format(vdd=vdd, id_v=round(vdd - HEADROOM_V, 4))
    points = rows(run(env["folder"], "reference", deck(env, "model reference: chain and core", [], body, control)), "reference")
    if len(points) != 4:
        raise SystemExit(f"{len(points)} reference points, expected 4")

    result = {}
    for range_hi in (1, 0):
        nominal, other = ([point for point in points if int(point[0]) == range_hi and math.isclose(point[1], vdda)]
                          for vdda in supplies)
        if len(nominal) != 1 or len(other) != 1:
            raise SystemExit(f"reference points of range {range_hi} are missing")
        _, _, iref0, iref, code0, code8 = nominal[0]
        gains = model.fit_gains(iref0, iref, code0, code8)
        gains["supply_per_v"] = model.fit_slope(supplies[0], code8, supplies[1], other[0][5], code8)
        print(f"reference range {range_hi}: IREF0 {iref0 * 1e6:.4f} uA, IREF {iref * 1e6:.4f} uA, "
              f"channel 0 at code 0 {code0 * 1e3:.5f} mA, channel 1 at code 8 {code8 * 1e3:.5f} mA, "
              f"{other[0][5] * 1e3:.5f} mA at {supplies[1]} V")
        result[range_hi] = (iref, gains)
    return result


def fit_channel(env, irefs):
    """Output conductance, knee, switch resistance and edge charge from the mirror, one channel and outsw."""
    vdd = env["vdd"]
    headrooms = (HEADROOM_V,) + SLOPE_HEADROOMS + KNEE_HEADROOMS
    control = "".join(CHANNEL_POINT.format(range_hi=range_hi, headroom=headroom, iref=irefs[range_hi], id_v=round(vdd - headroom, 4))
                      for range_hi in (1, 0) for headroom in headrooms)

    # The pulses come last, because their save list holds only the LED current
    control += "".join(CHANNEL_PULSE.format(range_hi=range_hi, iref=irefs[range_hi]) for range_hi in (1, 0))
    start = PULSE_START_S * 1e9
    stop = start + model.CLOCK_S * 1e9
    body = CHANNEL.format(vdd=vdd, vddl=env["vddl"], iref=irefs[1], id_v=round(vdd - HEADROOM_V, 4), vled=LED_V,
                          rise_a=start - 0.5, rise_b=start + 0.5, fall_a=stop - 0.5, fall_b=stop + 0.5,
                          stop=PULSE_STOP_S * 1e9)
    points = rows(run(env["folder"], "channel", deck(env, "model channel: mirror, chsrc and outsw", [], body, control)), "channel")
    if len(points) != 2 * len(headrooms):
        raise SystemExit(f"{len(points)} channel points, expected {2 * len(headrooms)}")

    result = {}
    pulses = []
    for range_hi in (1, 0):
        held = {round(point[1], 4): point[2] for point in points if int(point[0]) == range_hi}
        steered, drop = next((point[3], point[4]) for point in points if int(point[0]) == range_hi)
        reference = held[HEADROOM_V]
        low, high = SLOPE_HEADROOMS
        shape = {"conductance_per_v": model.fit_slope(low, held[low], high, held[high], reference)}
        shape.update(model.fit_knee([(h, held[h]) for h in KNEE_HEADROOMS], reference, HEADROOM_V, shape["conductance_per_v"]))
        shape["switch_ohm"] = drop / steered
        print(f"channel range {range_hi}: " + ", ".join(f"{h} V {held[h] * 1e3:.5f} mA" for h in headrooms)
              + f"; steered {steered * 1e3:.5f} mA with {drop * 1e3:.2f} mV across the switch")

        # Level-1 charge against the operating point's current
        data = read_wrdata(env["folder"] / f"edge_{range_hi}.dat")
        start = PULSE_START_S
        charge = integral(data["time"], data["i(vled)"], start - LEAD_S, start + model.CLOCK_S + TAIL_S)
        print(f"edge range {range_hi}: level-1 charge {charge * 1e12:.3f} pC at {steered * 1e3:.5f} mA "
              f"({100 * (charge / (steered * model.CLOCK_S) - 1):+.3f} %)")
        pulses.append((steered, charge))
        result[range_hi] = shape
    return result, model.fit_edge(pulses)


def sweep(env):
    """Transistor currents of every channel at pixel codes 0 to 15, all channels alike."""
    fixtures = ["cells/cleandot_analog.spice", "benches/fixture/leds.spice"]
    body = sweep_body(env) + seeds(dict(env, range_hi=SWEEP_RANGE))
    output = run(env["folder"], "sweep", deck(env, "pixel code sweep of every channel", fixtures, body, sweep_control()), transient_op=False)
    table = rows(output, "sweep")
    if [round(row[0]) for row in table] != list(CODES) or any(len(row) != 1 + len(CHANNELS) for row in table):
        raise SystemExit(f"sweep gave codes {[row[0] for row in table]}")
    return {round(row[0]): row[1:] for row in table}


def compare(params, currents, vdda):
    """Model against transistors at every code and channel, as (code, channel, transistor, model, error %)."""
    result = []
    for code in CODES:
        predicted = model.channel_current(params, model.MID_CODE, code, SWEEP_RANGE, vdda, LED_V)
        for channel in CHANNELS:
            measured = currents[code][channel]
            if not measured > 0:
                raise SystemExit(f"channel {channel} carries {measured} A at code {code}")
            result.append((code, channel, measured, predicted, 100.0 * (predicted / measured - 1.0)))
    return result


def main():
    env = environment(ranged=False)
    nominal = model.nominal_parameters()

    # Fit from the block runs
    reference = fit_reference(env)
    shapes, edge = fit_channel(env, {range_hi: iref for range_hi, (iref, _) in reference.items()})
    sides = {}
    for range_hi, (_, gains) in reference.items():
        sigmas = {name: getattr(nominal.range(range_hi), name) for name in ("vtoi_sigma_pct", "source_unit_sigma_pct", "dac_unit_sigma_pct")}
        sides[range_hi] = model.RangeParameters(**gains, **shapes[range_hi], **sigmas)
    params = model.Parameters(corner=env["corner"], vdda_v=env["vdd"], headroom_v=HEADROOM_V, led_ohm=nominal.led_ohm,
                              high=sides[1], low=sides[0], **edge)
    path = env["folder"] / "model_parameters.json"
    model.save_parameters(params, path)
    model.load_parameters(path)
    print(f"wrote {path}")

    # Compare with the transistor sweep
    comparison = compare(params, sweep(env), env["vdd"])
    with open(env["folder"] / "model_pixel.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "channel", "transistor_a", "model_a"])
        for code, channel, measured, predicted, _ in comparison:
            writer.writerow([code, channel, f"{measured:.8e}", f"{predicted:.8e}"])
    for code in CODES:
        errors = [error for c, _, _, _, error in comparison if c == code]
        print(f"code {code:2d}: model {comparison[code * len(CHANNELS)][3] * 1e3:.5f} mA, "
              f"error {min(errors):+.3f} to {max(errors):+.3f} %")
    print(f"pix_err_pct = {max(abs(error) for *_, error in comparison):.4f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
