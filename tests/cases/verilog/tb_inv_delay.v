`timescale 1ns/1ps
module tb_inv_delay;
  reg A;
  wire Y;
  realtime start;

  INV_X1 dut (.A(A), .Y(Y));

  initial begin
    A = 1;
    #5 start = $realtime;
    A = 0;
    @(posedge Y) $display("rise %0.3f", $realtime - start);
    #5 start = $realtime;
    A = 1;
    @(negedge Y) $display("fall %0.3f", $realtime - start);
    $finish;
  end
endmodule
