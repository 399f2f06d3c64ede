// the behavioural model's rules outside the March's cycle, one labelled Q word each (Q15 first)
`timescale 1ns / 1ps

module model_rules_tb;
  reg [3:0] a;
  reg [15:0] d;
  reg pre_n, wlen, we, sae;
  reg cell_supply;
  wire vdd_cell = cell_supply;
  wire [15:0] q;
  wire vdd = 1'b1, vss = 1'b0;

  sram6t_16x16 tile (
    .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
    .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]),
    .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
    .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
    .PRE_N(pre_n), .WLEN(wlen), .WE(we), .SAE(sae), .VDD(vdd), .VDD_CELL(vdd_cell), .VSS(vss)
  );

  task write(input [3:0] row, input [15:0] word);
    begin
      a = row; d = word; #1 pre_n = 1; #1 wlen = 1; we = 1; #1 wlen = 0; we = 0; #1 pre_n = 0; #1;
    end
  endtask

  task read(input [3:0] row);
    begin
      a = row; #1 pre_n = 1; #1 wlen = 1; #1 sae = 1; #1 wlen = 0; #1 sae = 0; #1 pre_n = 0; #1;
    end
  endtask

  initial begin
    a = 0; d = 0; pre_n = 0; wlen = 0; we = 0; sae = 0; cell_supply = 1;
    #1 $display("start %b", q);

    write(5, 16'h1234);
    read(5);
    $display("written %b", q);
    write(3, 16'hbeef);
    $display("held_through_write %b", q);

    a = 5; #1 pre_n = 1; #1 sae = 1; #1 sae = 0; pre_n = 0; #1;
    $display("no_word_line %b", q);

    read(5);
    a = 5; #1 wlen = 1; #1 sae = 1; #1 sae = 0; wlen = 0; #1;
    $display("precharge_on %b", q);

    write(7, 16'h00ff);
    a = 7; d = 16'hffff; #1 pre_n = 1; #1 wlen = 1; we = 1'bx; #1 wlen = 0; we = 0; #1 pre_n = 0; #1;
    read(7);
    $display("unknown_write %b", q);

    write(6, 16'h0f0f);
    write(8, 16'h0ff0);
    cell_supply = 0; #1 cell_supply = 1; #1;
    read(6);
    $display("supply_lost %b", q);

    a = 4; d = 16'h4444; #1 pre_n = 1; #1 wlen = 1; we = 1; #1 sae = 1; #1 wlen = 0; we = 0; sae = 0; #1 pre_n = 0; #1;
    $display("read_while_writing %b", q);

    read(4);
    a = 4'b01x0; #1 pre_n = 1; #1 wlen = 1; #1 sae = 1; #1 wlen = 0; sae = 0; #1 pre_n = 0; #1;
    $display("unknown_read_address %b", q);

    write(9, 16'h5555);
    write(2, 16'haaaa);
    a = 4'bx000; d = 16'h0000; #1 pre_n = 1; #1 wlen = 1; we = 1; #1 wlen = 0; we = 0; #1 pre_n = 0; #1;
    read(9);
    $display("unknown_address %b", q);

    // two writes that the extracted tile does not complete, on the datasheet's edges (ns into the cycle)
    write(5, 16'h1e2d);
    a = 5; d = 16'h8421; #0.6 wlen = 1; we = 1; #1.3 wlen = 0; we = 0; #0.6;
    read(5);
    $display("written_with_precharge_on %b", q);

    write(2, 16'h1e2d);
    a = 2; d = 16'h8421; #0.5 pre_n = 1; #0.1 wlen = 1; we = 1; #0.6 d = 16'h0ff0; #0.7 wlen = 0; we = 0;
    #0.55 pre_n = 0; #0.05;
    read(2);
    $display("data_changed_while_writing %b", q);

    write(10, 16'h1111);
    write(11, 16'h2222);
    a = 10; d = 16'h3333; #1 pre_n = 1; #1 wlen = 1; we = 1; #1 a = 11; #1 wlen = 0; we = 0; #1 pre_n = 0; #1;
    read(10);
    $display("address_left_while_writing %b", q);
    read(11);
    $display("address_reached_while_writing %b", q);

    write(12, 16'h6666);
    a = 12; d = 16'h7777; #1 pre_n = 1; #1 wlen = 1; we = 1; #1 pre_n = 0; #1 wlen = 0; we = 0; #1;
    read(12);
    $display("precharge_on_while_writing %b", q);

    write(12, 16'h9999);
    read(12);
    $display("written_again %b", q);
    $finish;
  end
endmodule
