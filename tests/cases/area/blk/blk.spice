* two cells, cell_b placed twice

.subckt cell_a P Q
.ends cell_a

.subckt cell_b P Q
.ends cell_b

.subckt blk N1 N2
Xone N1 N2 cell_a
Xtwo N1 N2 cell_b
Xthree N2 N1 cell_b
.ends blk
