`timescale 1ns/1ps
module tile_tb;
  reg CFG_WE, D_SPARE;
  reg [3:0] SEL, IN;
  wire [3:0] OUT;
  wire Q_SPARE, CONST_OUT;
  integer checks = 0;
  integer errors = 0;
  integer i, step;

  tile dut (.CFG_WE(CFG_WE), .SEL(SEL), .IN(IN), .OUT(OUT), .D_SPARE(D_SPARE), .Q_SPARE(Q_SPARE),
            .CONST_OUT(CONST_OUT));

  // channel i takes IN[i] on select 0 and IN[(i + 1) % 4] on select 1
  function [3:0] selected(input [3:0] data, input [3:0] select);
    integer k;
    for (k = 0; k < 4; k = k + 1)
      selected[k] = select[k] ? data[(k + 1) % 4] : data[k];
  endfunction

  task check_out(input [3:0] expected, input [8*40-1:0] phase);
    begin
      checks = checks + 1;
      if (OUT !== expected) begin
        $display("mismatch at %0t, %0s: OUT = %b, expected %b", $time, phase, OUT, expected);
        errors = errors + 1;
      end
    end
  endtask

  task check_spares(input expected, input [8*40-1:0] phase);
    begin
      checks = checks + 1;
      if (Q_SPARE !== expected || CONST_OUT !== 1'b1) begin
        $display("mismatch at %0t, %0s: Q_SPARE = %b, expected %b, CONST_OUT = %b, expected 1",
                 $time, phase, Q_SPARE, expected, CONST_OUT);
        errors = errors + 1;
      end
    end
  endtask

  task write_enable;
    begin
      #5 CFG_WE = 1;
      #10 CFG_WE = 0;
      #5;
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    CFG_WE = 0;
    D_SPARE = 1;
    SEL = 4'b0000;
    IN = 4'b0101;

    // load select 0 into every channel
    write_enable;
    check_out(IN, "select 0 loaded");
    check_spares(1, "select 0 loaded");
    IN = 4'b0011;
    #5 check_out(IN, "select 0, new data");
    IN = 4'b0101;
    #5 check_out(IN, "select 0, data back");

    // new selects with the write enable low
    SEL = 4'b1111;
    for (step = 0; step < 6; step = step + 1) begin
      D_SPARE = ~D_SPARE;
      #10 check_out(4'b0101, "select 1 not written");
      check_spares(1, "spare latch not written");
    end

    // write them
    D_SPARE = 0;
    write_enable;
    check_out(selected(IN, SEL), "select 1 loaded");
    for (i = 0; i < 4; i = i + 1) begin
      checks = checks + 1;
      if (OUT[i] !== IN[(i + 1) % 4]) begin
        $display("mismatch at %0t: channel %0d shows %b, its A1 input is %b", $time, i, OUT[i], IN[(i + 1) % 4]);
        errors = errors + 1;
      end
    end
    check_spares(0, "spare latch written");
    IN = 4'b0011;
    #5 check_out(selected(IN, SEL), "select 1, new data");

    if (errors == 0 && checks > 0)
      $display("PASS");
    else
      $display("FAIL: %0d of %0d checks", errors, checks);
    $finish(0);
  end
endmodule
