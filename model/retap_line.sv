// =============================================================================
// retap_line.sv  real-number model of the delay line in ring mode
// =============================================================================

`timescale 1ns / 1fs

module retap_line #(
  parameter string PLUSARG = "params"
) (
  input  logic       CAL,
  input  logic [1:0] RANGE,
  input  logic [6:0] CODE,
  input  logic       DEAD,
  input  int         HARMONIC_CLOSURES,
  output logic       RING_DIV
);

  localparam int    RING_STAGES    = 18;
  localparam int    PRESCALE       = 32;
  localparam real   FLUSH_NS       = 10.0;
  localparam real   HARMONIC_ORDER = 3.0;

  // ---------------------------------------------------------------------------
  // Parameters of the line
  // ---------------------------------------------------------------------------

  real td0_ps [0:3];
  real k      [0:6];
  int  loads;

  // Ring closures since the last load, numbered from 1. HARMONIC_CLOSURES of
  // them start in the harmonic mode.
  int  closures;
  int  running;

  function automatic real stage_delay_ps(input logic [1:0] range, input logic [6:0] code);
    real bank;
    bank = 0.0;
    for (int i = 0; i < 7; i++)
      if (code[i])
        bank += k[i];
    return td0_ps[range] * (1.0 + bank);
  endfunction

  function automatic real ring_period_ns(input logic [1:0] range, input logic [6:0] code);
    return 2.0 * RING_STAGES * stage_delay_ps(range, code) * 1.0e-3;
  endfunction

  function automatic real ring_div_period_ns(input logic [1:0] range, input logic [6:0] code);
    return PRESCALE * ring_period_ns(range, code);
  endfunction

  function automatic real centre_frequency_hz(input logic [1:0] range, input logic [6:0] code);
    return 1.0 / (2.0 * stage_delay_ps(range, code) * 1.0e-12);
  endfunction

  real td_ps;
  real ring_hz;
  real fc_hz;
  real ring_div_half_ns;

  always @(RANGE, CODE, loads) begin
    td_ps            = stage_delay_ps(RANGE, CODE);
    ring_hz          = 1.0e9 / ring_period_ns(RANGE, CODE);
    fc_hz            = centre_frequency_hz(RANGE, CODE);
    ring_div_half_ns = ring_div_period_ns(RANGE, CODE) / 2.0;
  end

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // A bad file stops the simulation, because a search on default values would
  // print a plausible but meaningless code.

  function automatic string parameter_name(input int index);
    string name;
    if (index < 4)
      name = $sformatf("td0_%0d", index);
    else
      name = $sformatf("k%0d", index - 4);
    return name;
  endfunction

  task automatic load(input string path);
    int    fd;
    int    fields;
    int    line_number;
    int    index;
    string line;
    string name;
    string extra;
    real   value;
    bit    seen [0:10];

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "retap_line: cannot open parameter file '%s'", path);

    foreach (seen[i])
      seen[i] = 1'b0;
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      name   = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "retap_line: %s line %0d: expected 'name value', read '%s'",
               path, line_number, line);
      index = -1;
      for (int i = 0; i < 11; i++)
        if (name == parameter_name(i))
          index = i;
      if (index < 0)
        $fatal(1, "retap_line: %s line %0d: unknown name '%s'", path, line_number, name);
      if (seen[index])
        $fatal(1, "retap_line: %s line %0d: '%s' given twice", path, line_number, name);
      seen[index] = 1'b1;
      if (index < 4)
        td0_ps[index] = value;
      else
        k[index - 4] = value;
    end
    $fclose(fd);

    for (int r = 0; r < 4; r++) begin
      if (!seen[r])
        $fatal(1, "retap_line: %s: td0_%0d missing", path, r);
      if (!(td0_ps[r] > 1.0 && td0_ps[r] < 10000.0))
        $fatal(1, "retap_line: %s: td0_%0d = %g ps is out of range", path, r, td0_ps[r]);
    end
    for (int i = 0; i < 7; i++) begin
      if (!seen[i + 4])
        $fatal(1, "retap_line: %s: k%0d missing", path, i);
      if (!(k[i] >= 0.0 && k[i] < 10.0))
        $fatal(1, "retap_line: %s: k%0d = %g is out of range", path, i, k[i]);
    end
    closures = 0;
    running  = 0;
    loads++;
  endtask

  initial begin
    string path;
    loads    = 0;
    closures = 0;
    running  = 0;
    if ($value$plusargs({PLUSARG, "=%s"}, path))
      load(path);
  end

  // ---------------------------------------------------------------------------
  // Ring and prescaler
  // ---------------------------------------------------------------------------
  // Edges are scheduled on absolute times, so the rounding of each delay to
  // 1 fs never accumulates. Plain delays and a cached period keep Icarus fast,
  // because a fork on CAL or a function call at each edge cost several times
  // the run time. A ring therefore notices CAL low only at its next edge, so
  // each closure carries a number and a stale ring stops when it moves on.
  // The prescaler keeps its state while the ring stops.

  real closed_ns;
  bit  harmonic;
  real next_edge_ns;

  always @(posedge CAL) begin
    closures++;
    closed_ns = $realtime;
  end

  initial begin
    RING_DIV = 1'b0;
    forever begin
      wait (CAL === 1'b1 && DEAD !== 1'b1 && closures != running);
      if (loads == 0)
        $fatal(1, "retap_line: the ring closed before a parameter file was loaded");
      running  = closures;
      harmonic = running <= HARMONIC_CLOSURES;

      // flush
      next_edge_ns = closed_ns + FLUSH_NS;
      if (next_edge_ns > $realtime)
        #(next_edge_ns - $realtime);
      else
        next_edge_ns = $realtime;

      while (CAL === 1'b1 && DEAD !== 1'b1 && closures == running) begin
        next_edge_ns += harmonic ? ring_div_half_ns / HARMONIC_ORDER : ring_div_half_ns;
        #(next_edge_ns - $realtime);
        if (CAL === 1'b1 && DEAD !== 1'b1 && closures == running)
          RING_DIV = ~RING_DIV;
      end
    end
  end

endmodule
