// ----------------------------------------------------------------------------
// primitives.v : case primitive tables, the latch used by case_latch
// ----------------------------------------------------------------------------

`ifdef NO_PRIMITIVES
`else
primitive case_dlatch (Q, D, G);
  output Q;
  input  D;
  input  G;
  reg    Q;

  table
  //  D  G  :  Qt  :  Qt+1
      ?  0  :  ?   :  -    ;  // hold
      0  1  :  ?   :  0    ;  // pass 0
      1  1  :  ?   :  1    ;  // pass 1
      0  x  :  0   :  0    ;  // reduce pessimism
      1  x  :  1   :  1    ;
  endtable
endprimitive
`endif

/* two to one multiplexer, every row overlapping another */
primitive case_mux (X, A0, A1, S);
  output X;
  input  A0, A1;
  input  S;

  table
  //  A0 A1 S  :  X
      0  0  ?  :  0  ;
      1  1  ?  :  1  ;
      0  ?  0  :  0  ;
      1  ?  0  :  1  ;
      ?  0  1  :  0  ;
      ?  1  1  :  1  ;
  endtable
endprimitive

primitive case_dff (Q, D, CLK);
  output Q;
  input  D;
  input  CLK;
  reg    Q;

  table
  //  D  CLK   :  Qt  :  Qt+1
      0  (01)  :  ?   :  0    ;
      1  (01)  :  ?   :  1    ;
      ?  (?0)  :  ?   :  -    ;
      *  ?     :  ?   :  -    ;
  endtable
endprimitive

primitive case_powered (X, A, VPWR);
  output X;
  input  A;
  input  VPWR;

  table
  //  A  VPWR  :  X
      0  1     :  0  ;
      1  1     :  1  ;
      ?  0     :  x  ;
  endtable
endprimitive

primitive case_toggle (Q, T);
  output Q;
  input  T;
  reg    Q;

  table
  //  T  :  Qt  :  Qt+1
      0  :  ?   :  -    ;
      1  :  0   :  1    ;
      1  :  1   :  0    ;
  endtable
endprimitive
