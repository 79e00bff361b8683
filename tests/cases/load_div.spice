* divider with two latches whose tails hang on the bias net
.subckt load_div in bias vdd vss
xa in mid bias vdd vss load_latch
xb mid in bias vdd vss load_latch
.ends load_div
