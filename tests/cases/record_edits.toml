# Hand edits of mcs_dfftspc_1's loop record (issue 28), each written through
# mcs.record.write to a copy of the committed stick: each must fail
# `mcs.record check`.  The first three kept energy and delay within the
# check's 1 % and once passed.
[[edit]]
key = "size.wn1"
value = "0.305"

[[edit]]
key = "size.wpo"
value = "0.35"

[[edit]]
key = "size.lp1"
value = "0.14"
