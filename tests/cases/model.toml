# ------------------------------------------------------------------------------
# model.toml  words and keys of the model bench
# ------------------------------------------------------------------------------
# Bit 15 first. The key at index D of `keys` lies at distance D from the word.

# Level table: plain bits, the key at distance D differing in bits 0 to D - 1
[levels]
word = "1011001110001101"
keys = [
  "1011001110001101",
  "1011001110001100",
  "1011001110001110",
  "1011001110001010",
  "1011001110000010",
  "1011001110010010",
  "1011001110110010",
  "1011001111110010",
  "1011001101110010",
  "1011001001110010",
  "1011000001110010",
  "1011010001110010",
  "1011110001110010",
  "1010110001110010",
  "1000110001110010",
  "1100110001110010",
  "0100110001110010",
]

# Reference: bits 9 and 4 stored as don't care, bits 9, 1 and 0 masked, the
# key at distance D differing in bits 15 to 16 - D
[reference]
word = "011010X1110X0010"
keys = [
  "011010X1110100XX",
  "111010X1110100XX",
  "101010X1110100XX",
  "100010X1110100XX",
  "100110X1110100XX",
]
