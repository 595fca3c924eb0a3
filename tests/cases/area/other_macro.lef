VERSION 5.8 ;

MACRO other
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 2.5 BY 4 ;
  SYMMETRY X Y ;
END other

END LIBRARY
