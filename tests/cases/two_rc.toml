# Corners each paired with an RC corner of their own (tests/test_spec.py):
# STA scripts written from it must read each corner's own SPEF.
[corners.typ]
process = "mos_tt"
vdd = 1.2
temp = 25
liberty = "typ_1p20V_25C"
rc = "rc_nom"

[corners.slow]
process = "mos_ss"
vdd = 1.08
temp = 125
liberty = "slow_1p08V_125C"
rc = "rc_max"

[rc.rc_nom]
rules = "nom.rules"
spef = "6_final_nom.spef"

[rc.rc_max]
rules = "max.rules"
spef = "6_final_max.spef"
