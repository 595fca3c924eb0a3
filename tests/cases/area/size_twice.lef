VERSION 5.8 ;

MACRO cell_a
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 2.5 BY 4 ;
  SIZE 2.5 BY 4 ;
  SYMMETRY X Y ;
END cell_a

END LIBRARY
