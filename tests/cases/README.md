# Test inputs

Each file is a small ngspice `wrdata` record in the benches' format (wr_singlescale, wr_vecnames),
typed in by hand. The measurement tests read it and expect the outcome in the table.

| file | content | expected |
|---|---|---|
| `ac_good.txt` | three rows of a complex vector `zlp` and a real `r1` | read cleanly |
| `garbled.txt` | a row with a word that is not a number | fails |
| `short_row.txt` | a row with a column missing | fails |
| `nan.txt` | a row holding nan | fails |
| `header_only.txt` | a header and no data | fails |
