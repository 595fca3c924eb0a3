# the closed ntap ring with its NWell 0.23 um beyond its left side and 0.235 um below it
kind: ntap
net: VDD
sides:              # tap Activ, with Metal1 over it
  - [0, 0, 20000, 360]
  - [0, 15640, 20000, 16000]
  - [0, 360, 360, 15640]
  - [19640, 360, 20000, 15640]
contact_rows:       # first contact x and y, step x and y, count
  - [100, 100, 360, 0, 55]
  - [100, 15740, 360, 0, 55]
  - [100, 460, 0, 360, 42]
  - [19740, 460, 0, 360, 42]
devices:            # Activ with one GatPoly finger across its middle, in pSD
  - [9000, 7000, 11000, 9000]
labels:
  - [VDD, 10000, 180]
wells:              # NWell
  - [-230, -235, 20240, 16240]
