# Test cases

`model_tt.txt`, `model_ss.txt` and `model_ff.txt` are the real-number model's parameter sets at the
three corners, read by the logic bench. They are generated files, written by the model fit from the
block netlists of this tree, and each names in its first lines the command that regenerates it:

```
build/venv/bin/python -m model.fit --corner CORNER --out tests/cases/model_CORNER.txt
```

They must be regenerated whenever a block that the fit measures changes (ring, pump, bias, filter,
detector). The model bench compares its own fit with the set of its corner at every corner of the
sign-off (project row `model_committed_set`, at most 1%), so a set that falls behind the blocks
fails CI.
