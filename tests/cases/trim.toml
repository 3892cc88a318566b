# ------------------------------------------------------------------------------
# trim.toml  test word and keys of the trim procedure
# ------------------------------------------------------------------------------
# Bit 15 first. The key at index D of `keys` lies at distance D from the word,
# with bits 14, 5 and 3 masked and bits 13 and 5 stored as don't care.

word = "10X1011001X01101"
keys = [
  "1X01011001X0X101",
  "1X01011001X0X100",
  "1X01011001X0X110",
  "1X01011001X0X010",
  "1X01011011X0X010",
]
