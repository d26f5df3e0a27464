# Test cases

You put test inputs that this project writes itself here, such as small design points and decks that a test reads.

| File | What it is |
|---|---|
| sg13_lv_nmos_tt_27C.npz | a small gm/ID table (two lengths, two VSB values) for the lookup tests, written by `python tests/cases/small_table.py` |
| small_table.py | the generator of that table |
