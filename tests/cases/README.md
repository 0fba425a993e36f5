# Input cases of tests/test_measure.py

Written by hand, in the layout of ngspice's `wrdata` ("% .8e " columns: time and value for
each vector; a first line of names where `wr_vecnames` is set):

| file | what it holds | expected |
|---|---|---|
| wrdata_two.txt | v(a) rising, v(b) falling, 4 rows | read; read with 3 names: column-count error at line 1 |
| wrdata_header.txt | the same under a name header | read, names checked |
| wrdata_header_swapped.txt | header naming v(b) before v(a) | header error at line 1 |
| wrdata_single.txt | one time column (wr_singlescale) under a header, 3 vectors | read |
| wrdata_empty.txt | nothing | no data rows |
| wrdata_header_only.txt | a header and no rows | no data rows |
| wrdata_short_row.txt | line 2 lacks a column | column-count error at line 2 |
| wrdata_text.txt | a letter O for a zero on line 2 | not a number at line 2 |
| wrdata_nan.txt | nan on line 2 | not a finite number at line 2 |
| wrdata_time.txt | line 3 repeats line 2's time | time does not increase at line 3 |

Written by `gen_loop_locked.py` (its docstring gives the known answers):

| loop_locked.txt | an ideal locked run, 4 reference cycles, e_u +3 ps, e_l -2 ps | DJ 5 ps, 0.84 mW |
