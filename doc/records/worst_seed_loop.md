# Transistor loop with the worst fine-line seed

The loop bench ran at tt_0p700v_25c with every fine-line device of the analog top offset as in the worst of the fine line records' 20 mismatch seeds (build/fine_line_records/worst_seed.json), by `python3 tools/worst_seed_loop.py` on 2026-12-23 10:06 UTC at commit 0701377. The figures are schematic, and the model runs without mismatch.

Seed 16 gives the figures below.

| Figure | Limit | Value |
|---|---|---|
| Settling from cycle 0 (cycles) | at most 224 | 116 |
| Skew (ps) | -4 to 4 | 0.036 |
| Dither (ps peak to peak) | at most 4 | 0.74 |
| Duty error at 45 % input (points) | -1.5 to 1.5 | 0.042 |
| Skew settling from the step (cycles) |  | 79 |
| The same in the model, without mismatch (cycles) |  | 72 |
| Rise code values in the last 96 cycles |  | 2 |
| Fall code values in the last 96 cycles |  | 2 |
| Fine-line devices with an offset |  | 546 |
