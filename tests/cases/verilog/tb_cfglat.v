`timescale 1ns/1ps
module tb_cfglat;
  reg D, WE;
  wire Q;
  integer errors = 0;

  CFGLAT dut (.D(D), .WE(WE), .Q(Q));

  task check(input expected);
    if (Q !== expected) begin
      $display("FAIL at %0t ns: Q = %b, expected %b", $time, Q, expected);
      errors = errors + 1;
    end
  endtask

  initial begin
    // transparent while WE = 1
    WE = 1; D = 0;
    #5 check(0);
    D = 1;
    #5 check(1);
    D = 0;
    #5 check(0);
    D = 1;
    #5 check(1);

    // opaque while WE = 0
    WE = 0;
    #5 check(1);
    D = 0;
    #5 check(1);
    D = 1;
    #5 check(1);
    D = 0;
    #5 check(1);

    // loads again on the next pulse and holds the new value
    WE = 1;
    #5 check(0);
    WE = 0;
    #5 D = 1;
    #5 check(0);

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
