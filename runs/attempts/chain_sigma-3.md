# chain_sigma, attempt 3

## Design
Attempt 2 with a larger PTAT core. Every resized device keeps its W/L, so the core current, the PTAT share and the temperature behaviour stay where they were.

| Device | Before | Now |
|---|---|---|
| XMNA, XMNB | 32/16 | 40/20 |
| XMNAC, XMNBC | 32/1 | 40/1.25 |
| XMQA, XMQB (lower) | two 8/20 in series | three 12/20 in series |
| XMQAC, XMQBC | 8/1 | 12/1.5 |

The PTAT copy (XMQC, XMNC) and the sinks (XMNS1, XMNS2) keep the sizes of attempt 2, because every larger version of them failed start-up (see below).

## Run
`signoff sim signoff/cleandot.toml chain --corner tt --samples 30 -j 4 --out build/signoff/sigma5_tt`, and the same with `--corner slow` and `--corner fast` into `sigma5_slow` and `sigma5_fast`.

`signoff sim signoff/cleandot.toml refchain loop startup untrimmed --corner tt,slow,fast -j 2 --out build/signoff/check3`

`signoff sim runs/crossings/crossings.toml untrimmed refchain --corner ss_res_low_cold,ff_res_high_hot --samples 0 -j 2 --out build/signoff/cross3`

## Figure
The row is met: 0.635 % at tt in the low range. Shares are the standard deviation of 30 samples, in % (offset in mV).

| Corner, range | total | iref0 | dac | mirror | turnaround | offset |
|---|---|---|---|---|---|---|
| tt, low | 0.635 | 0.327 | 0.183 | 0.549 | 0.252 | 1.07 |
| tt, high | 0.472 | 0.273 | 0.139 | 0.401 | 0.174 | 1.07 |
| slow, low | 0.618 | 0.320 | 0.206 | 0.595 | 0.279 | 1.09 |
| slow, high | 0.463 | 0.269 | 0.158 | 0.440 | 0.193 | 1.09 |
| fast, low | 0.632 | 0.324 | 0.151 | 0.482 | 0.218 | 1.05 |
| fast, high | 0.464 | 0.271 | 0.114 | 0.347 | 0.148 | 1.05 |

| Check | Worst value | Limit |
|---|---|---|
| refchain_iref_span | 0.0129 % | 0.05 % |
| refchain_channel_span | 0.0799 % | 0.10 % |
| refchain_supply | 0.0071 % | 0.3 % |
| refchain_headroom | 72.5 mV (56.9 mV at ss_res_low_cold) | 50 mV |
| loop_phase_margin | 64.1 deg | 50 deg |
| startup | 10.04 us (fast, low range) | 20 us |
| untrimmed at ss_res_low_cold | +14.45 % | ±14.7 % |
| untrimmed at ff_res_high_hot | -13.36 % (-13.40 % high range) | ±14.7 % |

## Analysis
Note that most of the drop from 0.818 % is not the core's doing. The added series instances reorder the kit's random draws, and the channel mirror, whose devices did not change, moved from 0.610 to 0.549 % at tt in the low range. Taken in quadrature with the mirror share at its old 0.610 %, the total would be near 0.69 %. The IREF0 share fell from 0.407 to 0.327 %. Enlarging the NMOS pair alone (40/20, with no new instances and so the same draws) gave only 0.808 %, so most of the IREF0 gain came from the PMOS mirror.

Larger versions were limited by start-up, which was 8.3 us at slow before this attempt.

| Core | Copy and sinks | Total, tt low | Worst start-up |
|---|---|---|---|
| pair two by two 40/20, PMOS four 16/20 | four times the area | 0.633 % | 23.6 us (slow) |
| pair two by two 32/16, PMOS three 12/20 | four times the area | 0.692 % | 19.2 us (slow) |
| as before | four times the area | 0.693 % | 24.9 us (slow) |
| pair two by two 32/16, PMOS three 12/20 | as before | 0.709 % | 21.6 us (fast) |

With the pair at two by two 24/12 (the other devices as in the second row), start-up took 25.2 us at slow, so start-up time is not monotonic in the core's gate area. The larger loads on VPP and VNP are a likely cause, but the start-up circuit was not reworked in this attempt.

The untrimmed window moved up by about 0.4 % (it was +14.03 and -13.93 %) because the stacked PMOS and the new upper devices shift the core current. Both ends remain inside ±14.7 %, with 0.25 % to spare at ss_res_low_cold. The bench measures channels 0 and 1 only, and channels 2 to 7 were not rerun.
