MACRO UNSTAK_TEST_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END UNSTAK_TEST_NAND2
