#!/usr/bin/env python3
"""Type out the bench fixtures: static pins and LED loads."""

CHANNELS = 8
HEADER = "* Written by scripts/bench_fixtures.py; edit the script, not this file."


def bit(name, k):
    return f"floor({name}/{2 ** k}) - 2*floor({name}/{2 ** (k + 1)})"


def pins():
    params = " ".join(f"pt{n}={{pt}}" for n in range(CHANNELS))
    lines = [
        "* Bench static pins: reference, range and trim codes",
        HEADER,
        f".param ct=8 pt=8 {params}",
        "",
        "* reference through its source impedance",
        "Vvbg vbg_s 0 1.23",
        "Rvbg vbg_s VBG 1k",
        "",
        "* static pins at VDDA level through 10 kohm, following VDDA as it ramps",
        "Erange range_s 0 VDDA 0 {range_hi}",
        "Rrange range_s RANGE 10k",
    ]
    for k in range(4):
        lines += [f"Ect{k} ct{k}_s 0 VDDA 0 {{{bit('ct', k)}}}", f"Rct{k} ct{k}_s CT{k} 10k"]
    for n in range(CHANNELS):
        for k in range(4):
            lines += [f"Ept{n}_{k} pt{n}_{k}_s 0 VDDA 0 {{{bit(f'pt{n}', k)}}}", f"Rpt{n}_{k} pt{n}_{k}_s PT{n}_{k} 10k"]
    return lines


def leds():
    lines = ["* LED loads: 200 ohm to the LED source, with estimated pad, ESD and bond load", HEADER, ".param vled=1.45"]
    for n in range(CHANNELS):
        lines += [f"Cpad{n} OUT{n} 0 5p", f"Rled{n} OUT{n} led{n} 200", f"Vled{n} led{n} 0 {{vled}}"]
    return lines


def led_source():
    """The same loads on one LED source, each channel read by a 0 V ammeter, so that a .dc sweep moves all eight."""
    lines = ["* LED loads on one LED source: 200 ohm and a 0 V ammeter a channel, with estimated pad, ESD and bond load",
             HEADER, ".param vled=1.45", "Vled led 0 {vled}"]
    for n in range(CHANNELS):
        lines += [f"Cpad{n} OUT{n} 0 5p", f"Rled{n} OUT{n} led{n} 200", f"Vled{n} led{n} led 0"]
    return lines


def main():
    for name, lines in (("pins", pins()), ("leds", leds()), ("led_source", led_source())):
        path = f"benches/fixture/{name}.spice"
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
