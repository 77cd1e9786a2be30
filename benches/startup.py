"""Start-up bench: supplies ramp from zero, channel current against the operating point of the same netlist."""

from pathlib import Path

from cleandot.measure import read_raw, settle_time
from cleandot.spice import environment, header, rows, run

ROOT = Path.cwd()
RAMP_S = 10e-6
STOP_S = 60e-6
VDD_MIN = 3.0
VDDL_MIN = 1.62
TOLERANCE = 0.01
CHANNELS = (0, 1)
FIXTURES = ["cells/cleandot_analog.spice", "benches/fixture/pins.spice", "benches/fixture/leds.spice"]

RAMPS = "Vvdda VDDA 0 PWL(0 0 {ramp} {vdd})\nVvddl VDDL 0 PWL(0 0 {ramp} {vddl})\n"
STEADY = "Vvdda VDDA 0 {vdd}\nVvddl VDDL 0 {vddl}\n"
CIRCUIT = """* every ON follows VDDL
Eon on_s 0 VDDL 0 1
""" + "".join(f"Ron{n} on_s ON{n} 50\n" for n in range(8)) + """Xdut VDDA 0 VDDL VBG RANGE CT0 CT1 CT2 CT3
+ """ + " ".join(f"PT{n}_{b}" for n in range(8) for b in range(4)) + """
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot_analog
"""


def deck(env, title, body, control):
    includes = "".join(f".include {ROOT / path}\n" for path in FIXTURES)
    return (f"{title}\n" + header(env["header"]) + f".include {env['netlist']}\n" + includes + body
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def main():
    env = environment()
    body = RAMPS.format(ramp=RAMP_S, vdd=env["vdd"], vddl=env["vddl"]) + CIRCUIT

    # Ramp the supplies together and every node from zero, step ceiling 20 ns
    control = f"tran 20n {STOP_S} 0 20n uic\nwrite startup.raw\n"
    run(env["folder"], "startup", deck(env, "start-up from zero", body, control))
    trace = read_raw(env["folder"] / "startup.raw")
    final = {name: values[-1] for name, values in trace.items() if name.startswith("v(") and "#" not in name}
    print(f"ran {len(trace['time'])} points, {len(final)} node voltages at the end")

    # Solve the operating point with the running state as nodeset
    nodeset = "".join(f".nodeset {name}={value:.9g}\n" for name, value in final.items())
    dc_body = STEADY.format(vdd=env["vdd"], vddl=env["vddl"]) + CIRCUIT
    control = "op\n" + "".join(f"let current = i(vled{n})\necho \"point {n} $&current\"\n" for n in CHANNELS)
    output = run(env["folder"], "operating", deck(env, "operating point from the running state", dc_body + nodeset, control))
    target = {int(n): current for n, current in rows(output, "point")}

    # Settle time after both supplies reach their minimum
    start = max(RAMP_S * VDD_MIN / env["vdd"], RAMP_S * VDDL_MIN / env["vddl"])
    times = []
    for n in CHANNELS:
        current = trace[f"i(vled{n})"]
        settle = settle_time(trace["time"], current, target[n], TOLERANCE, start)
        print(f"channel {n}: operating point {target[n] * 1e3:.5f} mA, end of run {current[-1] * 1e3:.5f} mA, "
              + (f"within 1 % after {settle * 1e6:.3f} us" if settle is not None else "never within 1 %"))
        times.append(settle)
    if None not in times:
        print(f"settle_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    main()
