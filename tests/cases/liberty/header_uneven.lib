/* A test input for the header reader: every threshold differs. */
library (nokit_uneven) {
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  output_threshold_pct_rise : 52 ;
  output_threshold_pct_fall : 48;
  slew_derate_from_library : 0.6;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
}
