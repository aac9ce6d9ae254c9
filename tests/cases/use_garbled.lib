/* ---------------------------------------------------------------------------
 *  use_garbled.lib         Liberty cut off inside a cell group
 * --------------------------------------------------------------------------- */

library ("zevar_garbled") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.019200;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
