# Slicer raw offsets for the model

# An offset is the slicer's trip, inp - inn at DAC code 64, in mV: a slicer trips at its DAC
# table's threshold plus its offset. The six come from
#   signoff sim signoff/andeye.toml offset --corner tt --out build/offset-tt
# (schematic slicer and thdac, the kit's mismatch sections, fixed seeds 1 to 6), each sample's
# raw_mv in sample order, one sample a slicer.
[measured]
e0 = -1.731
e1 = 31.021
e2 = -26.792
o0 = -7.736
o1 = -30.701
o2 = -14.213

# Three sigma of those six (sigma 22.22 mV with n - 1, about their mean), one slicer at a time.
# The outer slicer's offset is negative, so its code must climb further to reach the top eye's
# upper edge.
[three_sigma_middle]
e0 = 0.0
e1 = 66.66
e2 = 0.0
o0 = 0.0
o1 = 0.0
o2 = 0.0

[three_sigma_outer]
e0 = 0.0
e1 = 0.0
e2 = -66.66
o0 = 0.0
o1 = 0.0
o2 = 0.0
