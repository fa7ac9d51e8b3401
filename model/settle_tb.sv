`timescale 1ps / 1fs

module settle_tb;

  real in_ua = 0.0;
  real out_ua;
  logic [3:0] code = 4'd0;

  timephase dut (.in_ua(in_ua), .out_ua(out_ua), .code(code), .range_low(1'b0), .range_high(1'b0));

  // each record holds one code step, from the code before it
  initial begin : steps
    real hold_us, dt;
    int fd, count, every;
    string prefix, record;

    if (!$value$plusargs("hold_us=%f", hold_us) || !$value$plusargs("prefix=%s", prefix))
      $fatal(1, "settle_tb: needs +hold_us +prefix");

    #1;
    dt = dut.step_ps * 1e-12;
    count = $rtoi(hold_us * 1e-6 / dt);
    every = count / 2000;
    if (every < 1) every = 1;
    #(dut.step_ps / 2.0 - 1.0);
    for (int target = 1; target <= 16; target++) begin
      code = target[3:0];
      $sformat(record, "%s_%0d.txt", prefix, target % 16);
      fd = $fopen(record, "w");
      if (fd == 0) $fatal(1, "settle_tb: cannot write %s", record);
      $fwrite(fd, "time i3 i_out io\n");
      for (int k = 0; k < count; k++) begin
        #(dut.step_ps);
        if (k % every == 0) $fwrite(fd, "%.9e %.9e %.9e %.9e\n", (k + 1) * dt, dut.i3_ua, out_ua, dut.io_ua);
      end
      $fclose(fd);
    end
    $finish;
  end

endmodule
