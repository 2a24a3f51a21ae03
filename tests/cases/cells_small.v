// Written by Yosys 0.69 from a small test module, kept as a netlister case.

module t(clk, rst, \d[0] , \d[1] , \q[0] , \q[1] , \q[2] , y);
  input clk;
  wire clk;
  input rst;
  wire rst;
  input \d[0] ;
  wire \d[0] ;
  input \d[1] ;
  wire \d[1] ;
  output \q[0] ;
  wire \q[0] ;
  output \q[1] ;
  wire \q[1] ;
  output \q[2] ;
  wire \q[2] ;
  output y;
  wire y;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  sg13g2_inv_1 _06_ (
    .A(_01_),
    .Y(\q[2] )
  );
  sg13g2_inv_1 _07_ (
    .A(\q[1] ),
    .Y(_03_)
  );
  sg13g2_inv_1 _08_ (
    .A(rst),
    .Y(_02_)
  );
  sg13g2_xor2_1 _09_ (
    .A(\d[0] ),
    .B(\d[1] ),
    .X(_00_)
  );
  sg13g2_inv_1 _10_ (
    .A(rst),
    .Y(_04_)
  );
  sg13g2_inv_1 _11_ (
    .A(rst),
    .Y(_05_)
  );
  sg13g2_dfrbpq_1 _12_ (
    .CLK(clk),
    .D(_00_),
    .Q(\q[0] ),
    .RESET_B(_02_)
  );
  sg13g2_dfrbpq_1 _13_ (
    .CLK(clk),
    .D(\q[0] ),
    .Q(\q[1] ),
    .RESET_B(_05_)
  );
  sg13g2_dfrbpq_1 _14_ (
    .CLK(clk),
    .D(_03_),
    .Q(_01_),
    .RESET_B(_04_)
  );
  sg13g2_buf_1 _15_ (
    .A(\q[0] ),
    .X(y)
  );
endmodule
