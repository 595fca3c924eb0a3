VERSION 5.8 ;

MACRO blk
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10 BY 5 ;
  SYMMETRY X Y ;
END blk

END LIBRARY
