VERSION 5.8 ;

MACRO cell_b
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 3 BY 1.5 ;
  SYMMETRY X Y ;
END cell_b

END LIBRARY
