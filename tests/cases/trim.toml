# ------------------------------------------------------------------------------
# trim.toml  test words and keys of the trim procedure
# ------------------------------------------------------------------------------
# Bit 15 first. The key at index D of `keys` lies at distance D from both
# words, with bits 14, 5 and 3 masked and bits 13 and 5 stored as don't care.
# Word 0 mismatches the keys on bits 0, 1, 2 and 6 and word 1 on bits 15, 11,
# 8 and 4, in that order, so the two words read disjoint sets of stacks. Each
# word stores don't care where the other one mismatches, because both see
# the same keys.

words = [
  "X0X1X11X01XX1101",
  "10X101100XX01XXX",
]
keys = [
  "1X01011001X0X101",
  "0X01011001X0X100",
  "0X01111001X0X110",
  "0X01111101X0X010",
  "0X01111100X1X010",
]
