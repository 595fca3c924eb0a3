# the closed ntap ring with NWell 0.24 um around the ring but not over its hole and the PMOS gate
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
  - [-240, -240, 20240, 600]
  - [-240, 15400, 20240, 16240]
  - [-240, 600, 600, 15400]
  - [19400, 600, 20240, 15400]
