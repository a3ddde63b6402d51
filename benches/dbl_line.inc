* DBL's line across the 15 other columns, 15 x 4.402 fF: every capacitor on
* DBL in the drawn column's extraction (signoff extract signoff/column.toml column).
* Written by benches/dbl_line.py (make dbl-line), not by hand.
.param c_dbl_line=66.03f
