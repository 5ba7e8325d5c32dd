`timescale 1ns / 1ps

module controller_tb;

  localparam real HALF_PERIOD = 1250.0;
  localparam real THRESHOLD = 0.1;
  localparam real TAP16 = 0.0625;
  localparam real TAP128 = 0.0078125;
  localparam real STROBE_DELAY = 20.0;
  localparam real LATCH_DELAY = 40.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       trim_ovr = 1'b0;
  logic [3:0] trim_in = 4'd0;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b0;

  logic       ladder_en, rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp;
  logic       strobe_en, strobe_both, sign, valid, trimmed;
  logic [3:0] trim;
  logic [6:0] code;

  eritau_controller dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // trace of every output change
  wire [24:0] outputs = {ladder_en, rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp,
                         strobe_en, strobe_both, trim, sign, code, valid, trimmed};

  always @(outputs) $strobe("O %0t %b", $time, outputs);

  // behavioural sample node, volts from cm
  real vin = 0.0;
  real tau8 = 40000.0;
  real held = 0.0;
  real start = 0.0;
  real amp_time = 0.0;
  real tau_amp = 40000.0;
  bit  growing = 1'b0;

  function automatic real va_now();
    if (growing) return start * $exp(($realtime - amp_time) / tau_amp);
    return held;
  endfunction

  function automatic real tau_of(input logic [3:0] value);
    return tau8 / (1.0 + 0.05 * ($itor(value) - 8.0));
  endfunction

  // sampling follows the selected source until smp or the select opens
  always @* begin
    if (smp && sel_in) held = vin;
    else if (smp && sel_t16) held = TAP16;
    else if (smp && sel_t128) held = TAP128;
  end

  always @(posedge smp) begin
    #1;
    if (!(sel_in || sel_t16 || sel_t128)) $display("E %0t smp closed with no select", $time);
  end

  always @(posedge rst) begin
    if (growing) $display("E %0t rst closed while amplifying", $time);
    held = 0.0;
  end

  always @(posedge amp) begin
    start = held;
    amp_time = $realtime;
    tau_amp = tau_of(trim);
    growing = 1'b1;
    $display("A %0t %0d %g %g", $time, trim, start, tau_amp);
  end

  always @(negedge amp) begin
    held = va_now();
    growing = 1'b0;
  end

  always @(trim) if (growing && rst_n) $display("E %0t trim changed while amplifying", $time);

  // clocked comparators with SR latch; a glitch sets both at the next strobe
  logic glitch = 1'b0;
  task automatic strobe(input int edge_kind);
    real v;
    v = va_now();
    $display("S %0t %0d %.9g", $time, edge_kind, v);
    #(LATCH_DELAY);
    if (glitch) begin
      cmp_hi = 1'b1;
      cmp_lo = 1'b1;
      glitch = 1'b0;
    end else begin
      cmp_hi = v > THRESHOLD;
      cmp_lo = v < -THRESHOLD;
    end
  endtask

  always @(posedge clk) begin
    #(STROBE_DELAY);
    if (strobe_en) strobe(1);
  end

  always @(negedge clk) begin
    #(STROBE_DELAY);
    if (strobe_en && strobe_both) strobe(0);
  end

  // command file: time_ns name value
  string       command_file;
  int          fd;
  int          fields;
  longint      at;
  string       name;
  string       line;
  real         value;

  initial begin
    $timeformat(-9, 0, "", 0);
    if (!$value$plusargs("commands=%s", command_file)) begin
      $display("E 0 no +commands file");
      $finish;
    end
    fd = $fopen(command_file, "r");
    if (fd == 0) begin
      $display("E 0 cannot open %s", command_file);
      $finish;
    end
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%d %s %f", at, name, value);
      if (fields != 3) begin
        $display("E %0t bad command line: %s", $time, line);
        $finish;
      end
      if (at > $time) #(at - $time);
      if (name == "rst_n") rst_n = value != 0.0;
      else if (name == "en") en = value != 0.0;
      else if (name == "trim_ovr") trim_ovr = value != 0.0;
      else if (name == "trim_in") trim_in = 4'($rtoi(value));
      else if (name == "vin_mv") vin = value * 1.0e-3;
      else if (name == "tau8_us") tau8 = value * 1.0e3;
      else if (name == "glitch") glitch = 1'b1;
      else if (name == "end") $finish;
      else begin
        $display("E %0t unknown command %s", $time, name);
        $finish;
      end
    end
    $display("E %0t command file has no end", $time);
    $finish;
  end

  // activity window for power estimation
  string vcd_file;
  longint vcd_start;

  initial begin
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      if (!$value$plusargs("vcd_start=%d", vcd_start)) vcd_start = 0;
      #(vcd_start);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
  end

endmodule
