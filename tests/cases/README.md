# Test inputs written for the measurement tests

Small ngspice `wrdata` files (wr_singlescale, wr_vecnames), typed in by hand:
- `ac_good.txt`: three rows of a complex vector `zlp` and a real `r1`: reads cleanly.
- `garbled.txt`: a row with a word that is not a number: must fail.
- `short_row.txt`: a row with a column missing: must fail.
- `nan.txt`: a row holding nan: must fail.
- `header_only.txt`: a header and no data: must fail.
