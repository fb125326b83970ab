// Real-number model of hp_analog: ctrl follows the triangle's period equation.
`timescale 1ns / 1ps

module hp_analog_model (
  input  logic power_up,
  input  logic comp_en,
  output logic ctrl        // high while vtri rises, as chg
);

  // COEFFICIENTS
  // Each term is c0 + c1*x + c2*x^2 with x = (T - 27 C) / 100 K, read from the
  // file named by +coefficients=FILE (lines: name c0 c1 c2; # starts a comment).
  localparam int TERMS = 8;

  string names[TERMS];

  real coefficient[TERMS][3];
  bit  loaded[TERMS];
  real temperature = 27.0;  // C; the testbench may set it between conversions

  function automatic real term(input int index, input real celsius);
    real x;
    x = (celsius - 27.0) / 100.0;
    return coefficient[index][0] + coefficient[index][1] * x + coefficient[index][2] * x * x;
  endfunction

  // PERIOD EQUATION
  // Each comparator delay lets the ramp overshoot its reference, and the
  // return ramp must cover that overshoot again at the other current, less
  // the charge that the chg edge steps onto vtri. A half period at current
  // i_self follows a decision made at i_other with delay t_other and charge
  // q_other, and ends t_self after its own crossing:
  //   (t_other*i_other - q_other)/i_self + C*dV/i_self + t_self
  // fF * mV / nA gives ns, and fC / nA gives us.
  function automatic real half_ns(input real i_self, input real i_other, input real t_other,
                                  input real q_other, input real t_self, input real celsius);
    return (t_other * i_other - 1.0e3 * q_other) / i_self
           + term(0, celsius) * term(1, celsius) / i_self + t_self;
  endfunction

  function automatic real rise_ns(input real celsius);
    return half_ns(term(2, celsius), term(3, celsius), term(5, celsius), term(7, celsius),
                   term(4, celsius), celsius);
  endfunction

  function automatic real fall_ns(input real celsius);
    return half_ns(term(3, celsius), term(2, celsius), term(4, celsius), term(6, celsius),
                   term(5, celsius), celsius);
  endfunction

  function automatic real period_ns(input real celsius);
    return rise_ns(celsius) + fall_ns(celsius);
  endfunction

  // FILE READER
  // A missing, unknown, repeated or non-numeric entry ends the simulation,
  // because a model with a term at zero would still oscillate.
  task automatic load(input string path);
    int    file, count;
    string line, name, rest;
    real   c0, c1, c2;

    foreach (loaded[i]) loaded[i] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hp_analog_model: cannot open coefficient file '%s'", path);

    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
        continue;
      // The fifth field catches what %f leaves behind, such as a second point
      // or an extra column, which would otherwise pass unseen.
      count = $sscanf(line, "%s %f %f %f %s", name, c0, c1, c2, rest);
      if (count != 4 && !(count == 5 && rest.substr(0, 0) == "#"))
        $fatal(1, "hp_analog_model: cannot read '%s' in %s", line, path);
      begin
        int index;
        index = -1;
        for (int i = 0; i < TERMS; i++)
          if (names[i] == name)
            index = i;
        if (index < 0)
          $fatal(1, "hp_analog_model: unknown term '%s' in %s", name, path);
        if (loaded[index])
          $fatal(1, "hp_analog_model: term '%s' given twice in %s", name, path);
        coefficient[index][0] = c0;
        coefficient[index][1] = c1;
        coefficient[index][2] = c2;
        loaded[index] = 1'b1;
      end
    end
    $fclose(file);

    for (int i = 0; i < TERMS; i++)
      if (!loaded[i])
        $fatal(1, "hp_analog_model: term '%s' missing in %s", names[i], path);
  endtask

  initial begin
    string path;
    real   celsius;
    names = '{"c_eff_ff", "dv_mv", "i_up_na", "i_down_na", "t_top_ns", "t_bottom_ns",
             "q_top_fc", "q_bottom_fc"};
    if (!$value$plusargs("coefficients=%s", path))
      $fatal(1, "hp_analog_model: no +coefficients=FILE");
    load(path);
    if ($value$plusargs("temperature=%f", celsius))
      temperature = celsius;
  end

  // OSCILLATOR
  // comp_en starts the triangle at vb, where set_tri left it, on a rising half.
  // Every half is checked, because a fit gone wrong can give a negative or
  // zero time.
  initial begin
    ctrl = 1'b0;
    forever begin
      wait (power_up && comp_en);
      while (power_up && comp_en) begin
        real rise, fall;
        rise = rise_ns(temperature);
        fall = fall_ns(temperature);
        if (!(rise > 0.0 && fall > 0.0 && rise < 1.0e6 && fall < 1.0e6))
          $fatal(1, "hp_analog_model: half periods %f and %f ns at %f C", rise, fall, temperature);
        ctrl = 1'b1;
        #(rise);
        if (!(power_up && comp_en))
          break;
        ctrl = 1'b0;
        #(fall);
      end
      ctrl = 1'b0;
    end
  end

endmodule
