# ------------------------------------------------------------------------------
# retention.toml  word and searches of the retention bench
# ------------------------------------------------------------------------------
# Bit 15 first. The data lines hold the complement of the stored word between
# the write and the searches. Bit 0 stores one in its value cell and bit 1 in
# its complement cell; both storage nodes are probed.

word     = "10X1011001X01101"
waits_us = [5, 50]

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
