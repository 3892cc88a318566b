# ------------------------------------------------------------------------------
# array.toml  stored pattern and searches of the whole-macro bench
# ------------------------------------------------------------------------------
# Bit 15 first. Stored X is don't care, key X is a masked bit. Word w is
# written through WL<w>. Distances to the key: three words each at 0, 1, 3
# and 4, four at 2, so every D_HR has at least two words at D_HR and two at
# D_HR + 1.

words = [
  "0X1X001111100101",  # distance 1
  "1011101011010X01",  # distance 4
  "111110X011000101",  # distance 2
  "0010001010X0X101",  # distance 2
  "001000X011011111",  # distance 4
  "11101010X1110100",  # distance 3
  "0110XX1001000101",  # distance 1
  "01100010110X0111",  # distance 1
  "011011X0101101X1",  # distance 3
  "001010101X010101",  # distance 2
  "0110X010111001X1",  # distance 0
  "0X10001011X00101",  # distance 0
  "01101X001011011X",  # distance 4
  "00100010X100X100",  # distance 2
  "X110101X11000101",  # distance 0
  "0010X01001110101",  # distance 3
]

[[search]]
key = "0110X01011X00101"
dhr = 0
[[search]]
key = "0110X01011X00101"
dhr = 1
[[search]]
key = "0110X01011X00101"
dhr = 2
[[search]]
key = "0110X01011X00101"
dhr = 3
