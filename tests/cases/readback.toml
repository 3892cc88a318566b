# ------------------------------------------------------------------------------
# readback.toml  stored word and wait of the read-back bench
# ------------------------------------------------------------------------------
# Bit 15 first, with zeros, ones and don't cares. The data lines hold the
# complement of the stored word through the wait, as in the retention bench.

word    = "10X1011001X01101"
wait_us = 25
