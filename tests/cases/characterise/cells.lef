MACRO gals12t__merge_1
  CLASS CORE ;
  SIZE 2.300 BY 4.080 ;
END gals12t__merge_1

MACRO gals12t__rendezvous_1
  CLASS CORE ;
  SIZE 5.980 BY 4.080 ;
END gals12t__rendezvous_1

MACRO gals12t__tff_1
  CLASS CORE ;
  SIZE 16.100 BY 4.080 ;
END gals12t__tff_1
