# Crossings

The sign-off's corners pair the slow process with a hot, low supply and the fast process with a
cold, high one, and the passives' spread with the process (`signoff/dawrim.limits.toml`). The
crossings run each block's shortest bench where those pairings cross: the slow process cold, the
fast process hot at the low supply, and the passives spread against the transistors. They are
made once, outside CI, by `make crossings` (`tools/batch.py`, set `crossings`), as `signoff sim
CONFIG BENCH --corner CORNER --at ...`:

| Case | Corner and settings |
|---|---|
| `ss_cold` | `--corner ss --at temp=-40` |
| `ff_hot_low` | `--corner ff --at vdd=0.665 --at temp=125` |
| `ss_passives_low` | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| `ff_passives_high` | `--corner ff --at rscale=1.2 --at cscale=1.2` |

The benches: the ring bench for the ring, the blocks bench for the detector, prescalers, EBRM and
output buffer, the pump bench for the pump, bias and preset, and, with the passives spread, the
model bench for the filter, whose values reach the loop only through the model's rows. Every
figure is from the schematic netlists on the kit's transistor models, except the model bench's,
which come from the real-number model fitted to the transistor benches in the same run.

## Runs

RUNS_PLACEHOLDER

## Every row

TABLE_PLACEHOLDER

## Findings

FINDINGS_PLACEHOLDER
