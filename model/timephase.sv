`timescale 1ps / 1fs

module timephase #(
  parameter string PARAMETERS = "timephase.par"
) (
  input  real        in_ua,
  output real        out_ua,
  input  logic [3:0] code,
  input  logic       range_low,
  input  logic       range_high
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam int HISTORY = 4096;
  localparam int NOMINAL = 0, LOW = 1, HIGH = 2;

  // parameter file
  real step_ps;
  real temp_c;
  real r_ptat_ohm, r_tref_c, r_tc1, r_tc2;
  real dac_base, dac_bit0, dac_bit1, dac_bit2, dac_bit3;
  real gain_error_code0, gain_error_code5, gain_error_code15;

  // core figures per range, indexed NOMINAL, LOW, HIGH
  real c_eff_pf [3];
  real k_direct [3];
  real k_feed [3];
  real tau_direct_ns [3];

  // state
  real vt, r_ptat, i_ptat_ua, ratio, gain_error, io_ua;
  real i3_ua, feed_ua, feed_last_ua;
  real history [0:HISTORY-1];
  int  head;
  int  selected;
  real delay_steps;

  task automatic read_parameters(input string path);
    int fd, fields, line_number;
    string line, name, extra;
    real value;
    bit ended;
    bit [25:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "timephase: cannot open parameter file %s", path);
    seen = '0;
    ended = 0;
    line_number = 0;
    while (!ended && $fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (name == "end" && fields == 1) begin
        ended = 1;
        continue;
      end
      if (fields != 2) $fatal(1, "timephase: %s line %0d is not 'name value'", path, line_number);
      if (name == "step_ps") begin step_ps = value; seen[0] = 1; end
      else if (name == "temp_c") begin temp_c = value; seen[1] = 1; end
      else if (name == "r_ptat_ohm") begin r_ptat_ohm = value; seen[2] = 1; end
      else if (name == "r_tref_c") begin r_tref_c = value; seen[3] = 1; end
      else if (name == "r_tc1") begin r_tc1 = value; seen[4] = 1; end
      else if (name == "r_tc2") begin r_tc2 = value; seen[5] = 1; end
      else if (name == "dac_base") begin dac_base = value; seen[6] = 1; end
      else if (name == "dac_bit0") begin dac_bit0 = value; seen[7] = 1; end
      else if (name == "dac_bit1") begin dac_bit1 = value; seen[8] = 1; end
      else if (name == "dac_bit2") begin dac_bit2 = value; seen[9] = 1; end
      else if (name == "dac_bit3") begin dac_bit3 = value; seen[10] = 1; end
      else if (name == "gain_error_code0") begin gain_error_code0 = value; seen[11] = 1; end
      else if (name == "gain_error_code5") begin gain_error_code5 = value; seen[12] = 1; end
      else if (name == "gain_error_code15") begin gain_error_code15 = value; seen[13] = 1; end
      else if (name == "c_eff_pf") begin c_eff_pf[NOMINAL] = value; seen[14] = 1; end
      else if (name == "k_direct") begin k_direct[NOMINAL] = value; seen[15] = 1; end
      else if (name == "k_feed") begin k_feed[NOMINAL] = value; seen[16] = 1; end
      else if (name == "tau_direct_ns") begin tau_direct_ns[NOMINAL] = value; seen[17] = 1; end
      else if (name == "c_eff_low_pf") begin c_eff_pf[LOW] = value; seen[18] = 1; end
      else if (name == "k_direct_low") begin k_direct[LOW] = value; seen[19] = 1; end
      else if (name == "k_feed_low") begin k_feed[LOW] = value; seen[20] = 1; end
      else if (name == "tau_direct_low_ns") begin tau_direct_ns[LOW] = value; seen[21] = 1; end
      else if (name == "c_eff_high_pf") begin c_eff_pf[HIGH] = value; seen[22] = 1; end
      else if (name == "k_direct_high") begin k_direct[HIGH] = value; seen[23] = 1; end
      else if (name == "k_feed_high") begin k_feed[HIGH] = value; seen[24] = 1; end
      else if (name == "tau_direct_high_ns") begin tau_direct_ns[HIGH] = value; seen[25] = 1; end
      else $fatal(1, "timephase: %s line %0d names an unknown parameter %s", path, line_number, name);
    end
    $fclose(fd);

    // a file cut short can still end in a valid number, so the end line is required
    if (!ended) $fatal(1, "timephase: %s has no end line", path);
    if (seen != '1) $fatal(1, "timephase: %s lacks parameters (found mask %b)", path, seen);
    if (step_ps <= 0.0 || r_ptat_ohm <= 0.0)
      $fatal(1, "timephase: %s holds a step or resistance out of range", path);
    for (int index = NOMINAL; index <= HIGH; index++) begin
      if (c_eff_pf[index] <= 0.0 || tau_direct_ns[index] < 0.0)
        $fatal(1, "timephase: %s holds a capacitance or delay out of range", path);
      if (tau_direct_ns[index] * 1e3 / step_ps > HISTORY - 2)
        $fatal(1, "timephase: delay of %g ns exceeds the history", tau_direct_ns[index]);
    end

    // a file with the range entries swapped is caught here, since every value alone looks valid
    if (!(c_eff_pf[HIGH] < c_eff_pf[NOMINAL] && c_eff_pf[NOMINAL] < c_eff_pf[LOW]))
      $fatal(1, "timephase: %s holds range capacitances out of order (high %g, nominal %g, low %g pF)",
             path, c_eff_pf[HIGH], c_eff_pf[NOMINAL], c_eff_pf[LOW]);
  endtask

  function automatic real dac_ratio(input logic [3:0] bits);
    return dac_base + bits[0] * dac_bit0 + bits[1] * dac_bit1 + bits[2] * dac_bit2 + bits[3] * dac_bit3;
  endfunction

  // gain-cell error, linear in the ratio between the measured codes
  function automatic real cell_error(input real at);
    real low, middle, high;
    low = dac_ratio(4'd0);
    middle = dac_ratio(4'd5);
    high = dac_ratio(4'd15);
    if (at <= middle)
      return gain_error_code0 + (gain_error_code5 - gain_error_code0) * (at - low) / (middle - low);
    return gain_error_code5 + (gain_error_code15 - gain_error_code5) * (at - middle) / (high - middle);
  endfunction

  function automatic real bias_ua(input logic [3:0] bits);
    real kelvin, shift;
    kelvin = temp_c + 273.15;
    shift = temp_c - r_tref_c;
    vt = BOLTZMANN * kelvin / CHARGE;
    r_ptat = r_ptat_ohm * (1.0 + r_tc1 * shift + r_tc2 * shift * shift);
    i_ptat_ua = 1e6 * vt * $ln(8.0) / r_ptat;
    ratio = dac_ratio(bits);
    gain_error = cell_error(ratio);
    return i_ptat_ua * ratio * (1.0 + gain_error);
  endfunction

  // Icarus reports a concatenation as unknown even when every bit is known, so each pin is tested alone
  function automatic bit pins_unknown();
    return $isunknown(code) || $isunknown(range_low) || $isunknown(range_high);
  endfunction

  // both pins alike is the nominal range
  task automatic select_range();
    if (range_low && !range_high) selected = LOW;
    else if (range_high && !range_low) selected = HIGH;
    else selected = NOMINAL;
    delay_steps = tau_direct_ns[selected] * 1e3 / step_ps;
  endtask

  // translinear integrator, in uA per second
  function automatic real slope(input real i3, input real feed);
    return i3 * (feed - i3) * 1e-6 / (c_eff_pf[selected] * 1e-12 * vt);
  endfunction

  function automatic real delayed_input();
    int whole, newer, older;
    real fraction;
    whole = $rtoi(delay_steps);
    fraction = delay_steps - whole;
    newer = (head - whole + HISTORY) % HISTORY;
    older = (head - whole - 1 + HISTORY) % HISTORY;
    return (1.0 - fraction) * history[newer] + fraction * history[older];
  endfunction

  initial begin : run
    string path;
    real dt, predicted;

    path = PARAMETERS;
    void'($value$plusargs("timephase_parameters=%s", path));
    read_parameters(path);
    dt = step_ps * 1e-12;

    // start settled at the first code, once the code and range pins are driven
    wait (!$isunknown(code) && !$isunknown(range_low) && !$isunknown(range_high));
    io_ua = bias_ua(code);
    select_range();
    i3_ua = io_ua;
    feed_last_ua = io_ua + k_feed[selected] * in_ua;
    for (int k = 0; k < HISTORY; k++) history[k] = in_ua;
    head = 0;
    out_ua = k_direct[selected] * in_ua + 2.0 * io_ua - 2.0 * i3_ua;

    // Heun step over the last interval, with the feed current known at both ends
    forever begin
      #(step_ps);
      if (pins_unknown())
        $fatal(1, "timephase: code %b or range pins %b%b unknown at %t", code, range_low, range_high, $realtime);
      io_ua = bias_ua(code);
      select_range();
      feed_ua = io_ua + k_feed[selected] * in_ua;
      predicted = i3_ua + dt * slope(i3_ua, feed_last_ua);
      i3_ua = i3_ua + 0.5 * dt * (slope(i3_ua, feed_last_ua) + slope(predicted, feed_ua));
      feed_last_ua = feed_ua;
      head = (head + 1) % HISTORY;
      history[head] = in_ua;
      out_ua = k_direct[selected] * delayed_input() + 2.0 * io_ua - 2.0 * i3_ua;
    end
  end

endmodule
