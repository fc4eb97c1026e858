// tafxc receiver pair at complex baseband

module tafxc_model;

  localparam real PI = 3.14159265358979323846;

  // record
  real fs_hz = 100e6;
  integer samples = 1500;
  string record = "record.txt";

  // input tones, available volts peak, offset from the LO
  real tone1_hz = 20e6;
  real tone1_v = 0.0;
  real tone2_hz = 30e6;
  real tone2_v = 0.0;

  // each receiver: complex gain and input-referred IIP3 amplitude
  real gain1_re = 1.0;
  real gain1_im = 0.0;
  real gain2_re = 1.0;
  real gain2_im = 0.0;
  real iip3_1_v = 1.0;
  real iip3_2_v = 1.0;

  // input-referred noise densities of the complex envelope, V^2/Hz
  real common_v2hz = 0.0;
  real own1_v2hz = 0.0;
  real own2_v2hz = 0.0;
  integer seed_common = 1;
  integer seed_first = 2;
  integer seed_second = 3;

  // draw one complex Gaussian sample of a given power by Box-Muller
  task automatic complex_normal(inout integer seed, input real power, output real re, output real im);
    real first, second, radius;
    first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    radius = $sqrt(-power * $ln(first));
    re = radius * $cos(2.0 * PI * second);
    im = radius * $sin(2.0 * PI * second);
  endtask

  // y = G x (1 - |x|^2 / A^2)
  task automatic receiver(input real x_re, input real x_im, input real g_re, input real g_im, input real a,
                          output real y_re, output real y_im);
    real shape;
    shape = 1.0 - (x_re * x_re + x_im * x_im) / (a * a);
    y_re = (g_re * x_re - g_im * x_im) * shape;
    y_im = (g_re * x_im + g_im * x_re) * shape;
  endtask

  real time_s, x_re, x_im;
  real common_re, common_im, own1_re, own1_im, own2_re, own2_im;
  real y1_re, y1_im, y2_re, y2_im;
  integer handle, n;

  initial begin
    // read the parameters
    void'($value$plusargs("fs_hz=%f", fs_hz));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("tone1_hz=%f", tone1_hz));
    void'($value$plusargs("tone1_v=%f", tone1_v));
    void'($value$plusargs("tone2_hz=%f", tone2_hz));
    void'($value$plusargs("tone2_v=%f", tone2_v));
    void'($value$plusargs("gain1_re=%f", gain1_re));
    void'($value$plusargs("gain1_im=%f", gain1_im));
    void'($value$plusargs("gain2_re=%f", gain2_re));
    void'($value$plusargs("gain2_im=%f", gain2_im));
    void'($value$plusargs("iip3_1_v=%f", iip3_1_v));
    void'($value$plusargs("iip3_2_v=%f", iip3_2_v));
    void'($value$plusargs("common_v2hz=%f", common_v2hz));
    void'($value$plusargs("own1_v2hz=%f", own1_v2hz));
    void'($value$plusargs("own2_v2hz=%f", own2_v2hz));
    void'($value$plusargs("seed_common=%d", seed_common));
    void'($value$plusargs("seed_first=%d", seed_first));
    void'($value$plusargs("seed_second=%d", seed_second));

    // refuse what has no meaning
    if (!(fs_hz > 0.0) || samples < 1)
      $fatal(1, "model: %0d samples at %g Hz", samples, fs_hz);
    if (!(iip3_1_v > 0.0) || !(iip3_2_v > 0.0))
      $fatal(1, "model: IIP3 amplitudes %g and %g V must be positive", iip3_1_v, iip3_2_v);
    if (common_v2hz < 0.0 || own1_v2hz < 0.0 || own2_v2hz < 0.0)
      $fatal(1, "model: a noise density is negative");

    handle = $fopen(record, "w");
    if (handle == 0)
      $fatal(1, "model: cannot write %0s", record);
    $fdisplay(handle, "# fs_hz %.12g", fs_hz);

    for (n = 0; n < samples; n = n + 1) begin
      time_s = n / fs_hz;

      // sum the tones
      x_re = tone1_v * $cos(2.0 * PI * tone1_hz * time_s) + tone2_v * $cos(2.0 * PI * tone2_hz * time_s);
      x_im = tone1_v * $sin(2.0 * PI * tone1_hz * time_s) + tone2_v * $sin(2.0 * PI * tone2_hz * time_s);

      // draw the shared and the own noise, white over the record's band
      complex_normal(seed_common, common_v2hz * fs_hz, common_re, common_im);
      complex_normal(seed_first, own1_v2hz * fs_hz, own1_re, own1_im);
      complex_normal(seed_second, own2_v2hz * fs_hz, own2_re, own2_im);

      // pass each receiver
      receiver(x_re + common_re + own1_re, x_im + common_im + own1_im, gain1_re, gain1_im, iip3_1_v, y1_re, y1_im);
      receiver(x_re + common_re + own2_re, x_im + common_im + own2_im, gain2_re, gain2_im, iip3_2_v, y2_re, y2_im);
      $fdisplay(handle, "%.9e %.9e %.9e %.9e", y1_re, y1_im, y2_re, y2_im);
    end

    $fclose(handle);
    $display("model: wrote %0d samples at %g Hz to %0s", samples, fs_hz, record);
    $finish;
  end

endmodule
