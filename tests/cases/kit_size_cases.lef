# LEF SIZE cases, made for the tests
VERSION 5.8 ;
MACRO kit_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END kit_nosize
MACRO kit_badsize
  CLASS CORE ;
  SIZE 2.88 3.78 ;
END kit_badsize
MACRO kit_goodsize
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END kit_goodsize
END LIBRARY
