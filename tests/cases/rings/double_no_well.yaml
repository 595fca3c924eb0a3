# the double ring with its NWell deleted
kind: ptap
net: VSS
sides:              # tap Activ, with pSD 0.1 um around it and Metal1 over it
  - [0, 0, 20000, 360]
  - [0, 15640, 20000, 16000]
  - [0, 360, 360, 15640]
  - [19640, 360, 20000, 15640]
contact_rows:       # first contact x and y, step x and y, count
  - [100, 100, 360, 0, 55]
  - [100, 15740, 360, 0, 55]
  - [100, 460, 0, 360, 42]
  - [19740, 460, 0, 360, 42]
devices:            # Activ with one GatPoly finger across its middle
  - [9000, 7000, 11000, 9000]
labels:
  - [VSS, 10000, 180]
outer:              # an ntap ring 1 um outside the first, drawn the same way
  kind: ntap
  net: VDD
  sides:
    - [-1360, -1360, 21360, -1000]
    - [-1360, 17000, 21360, 17360]
    - [-1360, -1000, -1000, 17000]
    - [21000, -1000, 21360, 17000]
  contact_rows:
    - [-1260, -1260, 360, 0, 63]
    - [-1260, 17100, 360, 0, 63]
    - [-1260, -900, 0, 360, 50]
    - [21100, -900, 0, 360, 50]
  labels:
    - [VDD, 10000, -1180]
