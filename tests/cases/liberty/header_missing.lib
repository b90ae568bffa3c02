/* A test input for the header reader: output_threshold_pct_fall appears only inside a cell. */
library (nokit_header) {
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ) {
    process : 1;
  }
  cell (nokit_inv) {
    output_threshold_pct_fall : 50;
  }
}
