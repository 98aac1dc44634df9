library (zd_case_einv) {
  cell (zd_case_einv) {
    pin (A) { direction : input; }
    pin (EN) { direction : input; }
    pin (Y) { direction : output; function : "!A"; three_state : "!EN"; }
  }
}
