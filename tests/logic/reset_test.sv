`timescale 1ps / 1ps

module reset_test;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        reference = 1'b0;
  logic        oscillator = 1'b0;
  logic        fb = 1'b0;
  logic        win = 1'b1;

  wire [31:0] prdata;
  wire        pready;
  wire        pslverr;
  wire [1:0]  band;
  wire [3:0]  trim;
  wire [3:0]  ratio;
  wire        load;
  wire        cp_en;
  wire        pre_en;
  wire [1:0]  pre_sel;
  wire        rst;
  wire        clk_en;
  wire        pd;
  wire        lock;
  wire        irq;

  int unknowns = 0;
  int samples = 0;
  int count = 0;

  shoclk_ctrl controller (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .\ref (reference), .fb(fb), .win(win),
    .band(band), .trim(trim), .ratio(ratio), .load(load), .cp_en(cp_en), .pre_en(pre_en),
    .pre_sel(pre_sel), .rst(rst), .clk_en(clk_en), .pd(pd), .lock(lock), .irq(irq)
  );

  // clocks: pclk 100 MHz, ref 50 MHz, ring 600 MHz
  always #5000 pclk = ~pclk;
  always #10000 reference = ~reference;
  always #833 oscillator = ~oscillator;

  // divider: held by rst, otherwise fb high for half of ratio ring cycles
  always @(posedge oscillator)
    if (rst !== 1'b0) begin
      count <= 0;
      fb    <= 1'b0;
    end else if (count >= int'(ratio) - 1) begin
      count <= 0;
      fb    <= 1'b1;
    end else begin
      count <= count + 1;
      if (count + 1 >= int'(ratio) / 2) fb <= 1'b0;
    end

  task automatic check(input string moment);
    logic [62:0] outputs;
    int found;

    outputs = {prdata, pready, pslverr, band, trim, ratio, load, cp_en, pre_en, pre_sel, rst,
               clk_en, pd, lock, irq};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
    if (found != 0) $display("unknown outputs %0d %s: %b", found, moment, outputs);
    unknowns += found;
    samples++;
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1000 check($sformatf("reading 0x%02h", address));
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    // reset applied and released with every clock running
    #37000 presetn = 1'b0;
    #3000 check("in reset");
    #100000 presetn = 1'b1;

    #1000 check("1 ns after reset");
    #99000 check("100 ns after reset");
    #900000 check("1 us after reset");
    for (logic [5:0] address = 6'h00; address <= 6'h1c; address += 6'h04) apb_read(address);

    // start-up through the search with the ring model running
    apb_write(6'h00, 32'h0000_00c1);
    #6000000 check("6 us after enable");
    apb_write(6'h00, 32'h0000_00c3);
    #1000000 check("1 us after start");
    #20000000 check("in the band search");
    for (logic [5:0] address = 6'h00; address <= 6'h1c; address += 6'h04) apb_read(address);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
