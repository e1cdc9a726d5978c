# Held pending figures

Every file here is a deliberate test case for `tests/test_held.py`.
The configuration and pending files say so on their first line, and the JSON reports cannot, so this note does.

| File | Case |
| --- | --- |
| `itsal.toml`, `itsal.limits.toml` | one min row, one max row and one goal |
| `pending` | covered rows at the figures of `report.json`, and rows the check leaves alone |
| `report.json` | figures that hold the pending rows |
| `min_past.json`, `min_inside.json` | the least swing just past and just inside the printed rounding |
| `max_past.json`, `max_inside.json` | the greatest tail current just past and just inside the printed rounding |
| `better.json` | every figure better than stated |
| `layout.json`, `layout.pending` | layout figures of the least swing and the goal, worse than stated, beside their schematic figures |
| `no_row_figure.json`, `no_figures.json`, `garbled.json` | a report without a row's figure, without figures, and cut off |
| `real.json` | a real signoff run of main, trimmed to its figures |
| `real_headroom_fallen.json` | the same run with the data headroom fallen from 1.75 to 0.88 U_T |
| `no_figure.pending`, `bound_neither.pending`, `goal_unsaid.pending`, `no_spec.pending` | garbled or unknown pending rows |
