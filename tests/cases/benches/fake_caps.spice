* stand-in capacitor array of known values {c1} {c2} {c4} {c8}
.subckt caps_1248 top b1 b2 b4 b8 vss
c1 top b1 {c1}
c2 top b2 {c2}
c4 top b4 {c4}
c8 top b8 {c8}
.ends
