`timescale 1ps / 1fs

module sine_tb;

  real in_ua = 0.0;
  real out_ua;
  logic [3:0] code;
  logic range_low, range_high;

  timephase dut (.in_ua(in_ua), .out_ua(out_ua), .code(code), .range_low(range_low), .range_high(range_high));

  initial begin : drive
    real frequency, amplitude, periods, dt, now;
    int code_value, low_value, high_value, every, fd, steps;
    string record;

    if (!$value$plusargs("freq_hz=%f", frequency) || !$value$plusargs("amplitude_ua=%f", amplitude)
        || !$value$plusargs("code=%d", code_value) || !$value$plusargs("periods=%f", periods)
        || !$value$plusargs("range_low=%d", low_value) || !$value$plusargs("range_high=%d", high_value)
        || !$value$plusargs("record=%s", record))
      $fatal(1, "sine_tb: needs +freq_hz +amplitude_ua +code +range_low +range_high +periods +record");
    if (frequency <= 0.0 || periods < 4.0) $fatal(1, "sine_tb: frequency or periods out of range");
    if (low_value > 1 || high_value > 1 || low_value < 0 || high_value < 0)
      $fatal(1, "sine_tb: range pins take 0 or 1");
    code = code_value[3:0];
    range_low = low_value[0];
    range_high = high_value[0];

    // the model reads its parameters at time zero, then steps on multiples of step_ps
    #1;
    dt = dut.step_ps * 1e-12;
    every = $rtoi(1.0 / (frequency * dt * 256.0));
    if (every < 1) every = 1;
    steps = $rtoi(periods / (frequency * dt));
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "sine_tb: cannot write %s", record);
    $fwrite(fd, "time i_in i_out\n");

    // samples are taken half a step after the model, and the next input is set for its next step
    #(dut.step_ps / 2.0 - 1.0);
    for (int k = 0; k <= steps; k++) begin
      now = k * dt;
      if (k % every == 0) $fwrite(fd, "%.9e %.9e %.9e\n", now, in_ua, out_ua);
      in_ua = amplitude * $sin(2.0 * 3.141592653589793 * frequency * (now + dt));
      #(dut.step_ps);
    end
    $fclose(fd);
    $display("io_ua = %.6g", dut.io_ua);
    $display("iptat_ua = %.6g", dut.i_ptat_ua);
    $finish;
  end

endmodule
