"""Start-up bench: supplies ramp from zero, channel current against the operating point of the same netlist."""

import sys

from cleandot import NOMINAL_A, cpu
from cleandot.measure import read_raw, settle_time, target_errors
from cleandot.spice import deck, environment, rows, run, seeds

RAMP_S = 10e-6
STOP_S = 40e-6
VDD_MIN = 3.0
VDDL_MIN = 1.62
TOLERANCE = 0.01
TARGET_LIMIT_PCT = 25.0
CHANNELS = (0, 1)
FIXTURES = ["cells/cleandot_analog.spice", "benches/fixture/pins.spice", "benches/fixture/leds.spice"]

# Intended state of the reference chain, the same at every corner within about 50 mV: the loop
# holds SENSE at VBG, and the diodes of the op-amp bias and the PTAT sinks each carry current.
# Off the seed grid these nodes alone seed the target. Never seed from the ramp's end, because a
# stuck state is a DC solution too.
INTENDED = {
    "xdut.xvtoi.sense": 1.23,
    "xdut.xvtoi.vnp": 1.2,
    "xdut.xvtoi.xopamp.nb1": 1.05,
}

RAMPS = "Vvdda VDDA 0 PWL(0 0 {ramp} {vdd})\nVvddl VDDL 0 PWL(0 0 {ramp} {vddl})\n"
STEADY = "Vvdda VDDA 0 {vdd}\nVvddl VDDL 0 {vddl}\n"
CIRCUIT = """* every ON follows VDDL
Eon on_s 0 VDDL 0 1
""" + "".join(f"Ron{n} on_s ON{n} 50\n" for n in range(8)) + """Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ """ + " ".join(f"PT{n}_{b}" for n in range(8) for b in range(4)) + """
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot_analog
"""


def operating_point(env):
    """Channel currents of the DC operating point solved from the intended state."""
    nodeset = seeds(env) or "".join(f".nodeset v({node})={value}\n" for node, value in INTENDED.items())
    body = STEADY.format(vdd=env["vdd"], vddl=env["vddl"]) + CIRCUIT + nodeset + ".options klu\n"
    # print the seeded nodes too, so a node that no longer exists stops the run
    control = "op\n" + "".join(f"print v({node})\n" for node in INTENDED)
    control += "".join(f"let current = i(vled{n})\necho \"point {n} $&current\"\n" for n in CHANNELS)
    output = run(env["folder"], "operating", deck(env, "operating point from the intended state", FIXTURES, body, control))
    return {int(n): current for n, current in rows(output, "point")}


def main():
    env = environment()
    nominal = NOMINAL_A["high" if env["range_hi"] else "low"]

    # Solve the target and check that it is the running state
    target = operating_point(env)
    if sorted(target) != list(CHANNELS):
        raise SystemExit(f"operating point gave channels {sorted(target)}")
    for n in CHANNELS:
        print(f"channel {n}: operating point {target[n] * 1e3:.5f} mA")
    try:
        target_errors([target[n] for n in CHANNELS], nominal, TARGET_LIMIT_PCT)
    except ValueError as problem:
        print(f"no target to settle to: {problem}")
        sys.exit(1)

    # Ramp the supplies together and every node from zero, step ceiling 50 ns, saving the LED currents only
    body = RAMPS.format(ramp=RAMP_S, vdd=env["vdd"], vddl=env["vddl"]) + CIRCUIT
    saved = " ".join(f"i(vled{n})" for n in CHANNELS)
    control = f"save time {saved}\ntran 50n {STOP_S} 0 50n uic\nwrite startup.raw {saved}\n"
    run(env["folder"], "startup", deck(env, "start-up from zero", FIXTURES, body, control))
    trace = read_raw(env["folder"] / "startup.raw")
    print(f"ran {len(trace['time'])} points to {trace['time'][-1] * 1e6:.1f} us")

    # Settle time after both supplies reach their minimum
    start = max(RAMP_S * VDD_MIN / env["vdd"], RAMP_S * VDDL_MIN / env["vddl"])
    times = []
    for n in CHANNELS:
        current = trace[f"i(vled{n})"]
        settle = settle_time(trace["time"], current, target[n], TOLERANCE, start)
        print(f"channel {n}: end of run {current[-1] * 1e3:.5f} mA, "
              + (f"within 1 % after {settle * 1e6:.3f} us" if settle is not None else "never within 1 %"))
        times.append(settle)
    if None not in times:
        print(f"settle_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    cpu.report_at_exit()
    main()
