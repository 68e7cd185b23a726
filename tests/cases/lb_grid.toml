# decoders over which the lower bound must not exceed OPT: row counts from 16 to 1024, and wire and load figures
# around those of rowdec64 (typical, worst), each short enough for a far-end rise of 176 ps at slow

[[case]]
rows = 16
cells = 16

[[case]]
rows = 32
cells = 32

[[case]]
rows = 64
cells = 64

[[case]]
rows = 128
cells = 64

[[case]]
rows = 256
cells = 128

[[case]]
rows = 512
cells = 64

[[case]]
rows = 1024
cells = 128

[[case]]
rows = 64
cells = 64
wl_ohm = [8.0, 9.8]
pd_ohm_um = [2.0, 2.4]

[[case]]
rows = 64
cells = 128
wl_ff = [0.6, 0.7]
pd_ff_um = [0.2, 0.25]

[[case]]
rows = 256
cells = 32
access_ff = [1.2, 1.5]
pd_ff_um = [1.0, 1.1]

[[case]]
rows = 1024
cells = 64
wl_ohm = [0.5, 0.6]
pd_ohm_um = [0.1, 0.12]
route_um = 200.0

[[case]]
rows = 16
cells = 128
wl_ohm = [1.0, 1.2]
access_ff = [0.8, 1.0]
