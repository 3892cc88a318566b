# ------------------------------------------------------------------------------
# hidden_write.toml  words and searches of the hidden-write benches
# ------------------------------------------------------------------------------
# Bit 15 first. Word 0 is written in the back half of every search cycle,
# alternately with new and old, so each search sees the word written in the
# cycle before it. The neighbour (word 1, the m = 15 copy) keeps old. new
# differs from old in bit 0 (one to zero), bit 2 (one to don't care) and
# bit 5 (don't care to zero); bits 2 and 5 match or are masked in every key.

old = "10X1011001X01101"
new = "10X1011001001X00"

# keys[d] lies at distance d from old and d + 1 from new
keys = ["1X01011001X0X101", "1X00011001X0X101", "1X00001001X0X101", "1X00000001X0X101"]

# Storage nodes read for the stored level: every cell that the two words
# store differently, the other cell of those bits, and a one in bits 3 and 1.
# The replica is the RL's first RF stack, written to one by the same WL.
cells    = ["xbit0.xvalue", "xbit0.xcomplement", "xbit2.xvalue", "xbit2.xcomplement",
            "xbit5.xvalue", "xbit5.xcomplement", "xbit3.xvalue", "xbit1.xcomplement"]
replica  = "xref_rl1.xreplica"

# Window sweep (hidden_window bench, no row): word-line rise with the fall at
# 9.0 ns, then fall with the rise at 7.0 ns, each a write at D_HR 0
sweep_rise = [6.0, 6.25, 6.5, 6.75, 7.0, 7.25, 7.5]
sweep_fall = [8.5, 8.75, 9.0, 9.25, 9.5, 9.75, 10.0, 10.25, 10.5]
