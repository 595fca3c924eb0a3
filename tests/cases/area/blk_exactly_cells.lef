VERSION 5.8 ;

MACRO blk
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4 BY 4.75 ;
  SYMMETRY X Y ;
END blk

END LIBRARY
