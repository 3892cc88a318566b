# ------------------------------------------------------------------------------
# slice.toml  stored word and searches of the word-slice bench
# ------------------------------------------------------------------------------
# Bit 15 first. Stored X is don't care, key X is a masked bit.

word = "10X1011001X01101"

# Mixed mask: bits 14, 5 and 3 masked, bits 13 and 5 stored as don't care.
# Each D_HR at distance D_HR and D_HR + 1; the flag-high searches give V(0) to V(3)
# and the last gives V(4).
[[search]]
key = "1X01011001X0X101"
dhr = 0
[[search]]
key = "1X01011001X0X100"
dhr = 0
[[search]]
key = "1X01011001X0X100"
dhr = 1
[[search]]
key = "1X01011001X0X110"
dhr = 1
[[search]]
key = "1X01011001X0X110"
dhr = 2
[[search]]
key = "1X01011001X0X010"
dhr = 2
[[search]]
key = "1X01011001X0X010"
dhr = 3
[[search]]
key = "1X01011011X0X010"
dhr = 3

# Exact match with every bit unmasked, at D_HR = 0
[[search]]
key = "1001011001001101"
dhr = 0

# The same distance unmasked and mostly masked
[[search]]
key = "1001011001001100"
dhr = 1
[[search]]
key = "XXXXXXXXXXXXXX00"
dhr = 1
[[search]]
key = "1001011001001110"
dhr = 1
[[search]]
key = "XXXXXXXXXXXXXX10"
dhr = 1

# Lowest level with every channel on
[[search]]
key = "1001011011001010"
dhr = 3

# Settle bench only: the ends of the trim range, where the most and the
# fewest legs conduct, on the first and the lowest reference
[[code_search]]
key = "1X01011001X0X101"
dhr = 0
code = 0
[[code_search]]
key = "1X01011001X0X101"
dhr = 0
code = 7
[[code_search]]
key = "1X01011011X0X010"
dhr = 3
code = 0
[[code_search]]
key = "1X01011011X0X010"
dhr = 3
code = 7
