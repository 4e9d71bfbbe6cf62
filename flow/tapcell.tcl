# Every-cell block: the platform's own step (cut_rows, the kit has no taps)
# plus our tap cell in every row, so that mcs_tap is placed and signed off.
cut_rows
tapcell -distance 20 -tapcell_master mcs_tap
