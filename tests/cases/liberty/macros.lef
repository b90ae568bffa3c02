# A test input for the LEF reader.
MACRO nokit_good
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END nokit_good
MACRO nokit_nosize
  CLASS CORE ;
END nokit_nosize
MACRO nokit_garbled
  SIZE 1.92 X 3.78 ;
END nokit_garbled
