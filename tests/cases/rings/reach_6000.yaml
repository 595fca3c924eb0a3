# the closed ring with a 12 um gap in the contacts of its bottom side, so the tap in the middle
# of the gap reaches exactly 6 um beyond the nearest contact, as far as LU.c1 and LU.d allow
kind: ptap
net: VSS
sides:              # tap Activ, with pSD 0.1 um around it and Metal1 over it
  - [0, 0, 20000, 360]
  - [0, 15640, 20000, 16000]
  - [0, 360, 360, 15640]
  - [19640, 360, 20000, 15640]
contact_rows:       # first contact x and y, step x and y, count
  - [100, 100, 360, 0, 10]
  - [15500, 100, 360, 0, 12]
  - [100, 15740, 360, 0, 55]
  - [100, 460, 0, 360, 42]
  - [19740, 460, 0, 360, 42]
devices:            # Activ with one GatPoly finger across its middle
  - [9000, 7000, 11000, 9000]
labels:
  - [VSS, 10000, 180]
