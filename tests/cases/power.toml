# ------------------------------------------------------------------------------
# power.toml  supply-current bench: every word mismatching on all bits
# ------------------------------------------------------------------------------
# Every word stores the same care-only word and the key is its complement,
# unmasked, so all 16 stacks of every ML conduct. The average is taken over
# all searches but the first.

word   = "0101100111000110"
key    = "1010011000111001"
dhr    = 3
cycles = 5
