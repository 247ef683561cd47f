# Limiter sizes with the shunt below the 0.5 um minimum length
# Widths and lengths in um. A transistor's w is its total width over all nf fingers.

[divider]
width = 0.35
segment_length = 50.0
segments = 8

[bias_resistor]
width = 0.35
segment_length = 50.0
segments = 16

[mos.MB]
kind = "nfet"
w = 2.0
l = 4.0

[mos.MT]
kind = "nfet"
w = 2.0
l = 4.0

[mos.M1]
kind = "nfet"
w = 8.0
l = 4.0

[mos.M2]
kind = "nfet"
w = 8.0
l = 4.0

[mos.M3]
kind = "pfet"
w = 4.0
l = 8.0

[mos.M4]
kind = "pfet"
w = 4.0
l = 8.0

[mos.M5]
kind = "pfet"
w = 4.0
l = 8.0

[mos.M6]
kind = "pfet"
w = 4.0
l = 8.0

[mos.M7]
kind = "nfet"
w = 2.0
l = 4.0

[mos.M8]
kind = "nfet"
w = 2.0
l = 4.0

[mos.MS]
kind = "nfet"
w = 100.0
l = 0.45
nf = 10

[cap.CFF]
w = 30.0
l = 30.0
units = 4

[cap.CG]
w = 30.0
l = 30.0
units = 4
