# refused: two capacitor arrays side by side, whose TopMetal1 straps each reach into the other
name: adjacent_caps_facing
ports: [TOP, BA, BB, BA2, BB2, VSS]
cells: ../request
instances:
  left: {cell: caps_two_rows, place: origin}
  right: {cell: caps_two_rows, place: {beside: left}}
nets:
  TOP: {pins: [left.TOP, right.TOP]}
  BA: {pins: [left.BA]}
  BB: {pins: [left.BB]}
  BA2: {pins: [right.BA]}
  BB2: {pins: [right.BB]}
  VSS: {pins: [left.VSS, right.VSS]}
