// Step ringing measurement

// Step iin from level to level + step and read fo and Q from the ringing of iout about its final
// value. The model's DC gain is one, so the final value is known. Six half periods are timed, and
// successive extrema fall by exp(-sigma * half period).
task automatic measure_ringing(input real level, input real step, output real fo, output real q);
  real final_value, error, error_last, time_now, time_last;
  real crossings [0:6];
  real peaks [0:5];
  real half_period, sigma, damped;
  int count;

  iin = level;
  #200000;
  final_value = level + step;
  iin = final_value;
  count = 0;
  error_last = iout - final_value;
  time_last = $realtime;
  foreach (peaks[k]) peaks[k] = 0.0;

  // Sample every model step until the seventh crossing
  while (count < 7 && $realtime < time_last + 400000) begin
    #2;
    error = iout - final_value;
    time_now = $realtime;
    if (count > 0 && count < 7 && $abs(error) > peaks[count - 1]) peaks[count - 1] = $abs(error);
    if (error != 0.0 && error_last != 0.0 && (error > 0.0) != (error_last > 0.0)) begin
      crossings[count] = time_now - 2.0 * error / (error - error_last);
      count++;
    end
    error_last = error;
  end

  if (count < 7) begin
    fo = 0.0;
    q = 0.0;
    return;
  end
  half_period = (crossings[6] - crossings[0]) / 6.0 * 1e-9;
  sigma = 0.0;
  for (int k = 0; k < 5; k++) sigma += $ln(peaks[k] / peaks[k + 1]);
  sigma = sigma / 5.0 / half_period;
  damped = 3.141592653589793 / half_period;
  fo = $sqrt(damped * damped + sigma * sigma) / (2.0 * 3.141592653589793);
  q = $sqrt(damped * damped + sigma * sigma) / (2.0 * sigma);
endtask
