// Register-file periphery built from the zonedeck row slices.
module zd_periphery (
  input  [2:0] read_address,
  input  [2:0] write_address,
  input        read_enable,
  input        write_enable,
  input        bank_select,
  input        precharge,
  input        sleep,
  input        scan_enable,
  input  [1:0] read_column,
  input  [7:0] bit_line,      // bit b of column k on bit_line[4*b + k]
  output [7:0] word_line,
  output [1:0] read_data
);

  wire [2:0] address_select_n;
  wire [2:0] address_true;
  wire [2:0] address_complement;
  wire       access_n;
  wire [1:0] row_enable;
  wire [7:0] word_select_n;
  wire [7:0] word_select;
  wire [1:0] column_select;
  wire [7:0] bit_line_n;
  wire [1:0] read_data_n;

  // ADDRESS SELECT
  // Read and write are never enabled together, since the mux would then OR the two addresses.
  zd_aoi22_1 address_mux_0 (.A1(read_enable), .A2(read_address[0]), .B1(write_enable), .B2(write_address[0]), .Y(address_select_n[0]));
  zd_aoi22_1 address_mux_1 (.A1(read_enable), .A2(read_address[1]), .B1(write_enable), .B2(write_address[1]), .Y(address_select_n[1]));
  zd_aoi22_1 address_mux_2 (.A1(read_enable), .A2(read_address[2]), .B1(write_enable), .B2(write_address[2]), .Y(address_select_n[2]));

  zd_inv_2 address_true_0 (.A(address_select_n[0]), .Y(address_true[0]));
  zd_inv_2 address_true_1 (.A(address_select_n[1]), .Y(address_true[1]));
  zd_inv_2 address_true_2 (.A(address_select_n[2]), .Y(address_true[2]));

  zd_inv_2 address_complement_0 (.A(address_true[0]), .Y(address_complement[0]));
  zd_inv_2 address_complement_1 (.A(address_true[1]), .Y(address_complement[1]));
  zd_inv_2 address_complement_2 (.A(address_true[2]), .Y(address_complement[2]));

  // ROW ENABLE
  zd_aoi22_1 access (.A1(read_enable), .A2(bank_select), .B1(write_enable), .B2(bank_select), .Y(access_n));

  // One enable for each half of the decoder
  zd_nor4_1 row_enable_0 (.A(access_n), .B(precharge), .C(sleep), .D(scan_enable), .Y(row_enable[0]));
  zd_nor4_1 row_enable_1 (.A(access_n), .B(precharge), .C(sleep), .D(scan_enable), .Y(row_enable[1]));

  // ROW DECODER
  zd_nand4_1 decode_0 (.A(address_complement[2]), .B(address_complement[1]), .C(address_complement[0]), .D(row_enable[0]), .Y(word_select_n[0]));
  zd_nand4_1 decode_1 (.A(address_complement[2]), .B(address_complement[1]), .C(address_true[0]),       .D(row_enable[0]), .Y(word_select_n[1]));
  zd_nand4_1 decode_2 (.A(address_complement[2]), .B(address_true[1]),       .C(address_complement[0]), .D(row_enable[0]), .Y(word_select_n[2]));
  zd_nand4_1 decode_3 (.A(address_complement[2]), .B(address_true[1]),       .C(address_true[0]),       .D(row_enable[0]), .Y(word_select_n[3]));
  zd_nand4_1 decode_4 (.A(address_true[2]),       .B(address_complement[1]), .C(address_complement[0]), .D(row_enable[1]), .Y(word_select_n[4]));
  zd_nand4_1 decode_5 (.A(address_true[2]),       .B(address_complement[1]), .C(address_true[0]),       .D(row_enable[1]), .Y(word_select_n[5]));
  zd_nand4_1 decode_6 (.A(address_true[2]),       .B(address_true[1]),       .C(address_complement[0]), .D(row_enable[1]), .Y(word_select_n[6]));
  zd_nand4_1 decode_7 (.A(address_true[2]),       .B(address_true[1]),       .C(address_true[0]),       .D(row_enable[1]), .Y(word_select_n[7]));

  zd_inv_2 word_select_0 (.A(word_select_n[0]), .Y(word_select[0]));
  zd_inv_2 word_select_1 (.A(word_select_n[1]), .Y(word_select[1]));
  zd_inv_2 word_select_2 (.A(word_select_n[2]), .Y(word_select[2]));
  zd_inv_2 word_select_3 (.A(word_select_n[3]), .Y(word_select[3]));
  zd_inv_2 word_select_4 (.A(word_select_n[4]), .Y(word_select[4]));
  zd_inv_2 word_select_5 (.A(word_select_n[5]), .Y(word_select[5]));
  zd_inv_2 word_select_6 (.A(word_select_n[6]), .Y(word_select[6]));
  zd_inv_2 word_select_7 (.A(word_select_n[7]), .Y(word_select[7]));

  // WORD-LINE DRIVERS
  zd_buf_2 word_driver_0 (.A(word_select[0]), .X(word_line[0]));
  zd_buf_2 word_driver_1 (.A(word_select[1]), .X(word_line[1]));
  zd_buf_2 word_driver_2 (.A(word_select[2]), .X(word_line[2]));
  zd_buf_2 word_driver_3 (.A(word_select[3]), .X(word_line[3]));
  zd_buf_2 word_driver_4 (.A(word_select[4]), .X(word_line[4]));
  zd_buf_2 word_driver_5 (.A(word_select[5]), .X(word_line[5]));
  zd_buf_2 word_driver_6 (.A(word_select[6]), .X(word_line[6]));
  zd_buf_2 word_driver_7 (.A(word_select[7]), .X(word_line[7]));

  // COLUMN SELECT
  zd_buf_2 column_driver_0 (.A(read_column[0]), .X(column_select[0]));
  zd_buf_2 column_driver_1 (.A(read_column[1]), .X(column_select[1]));

  // The mux data pins drive transmission-gate channels, so every bit line reaches them through an inverter.
  zd_inv_2 sense_0 (.A(bit_line[0]), .Y(bit_line_n[0]));
  zd_inv_2 sense_1 (.A(bit_line[1]), .Y(bit_line_n[1]));
  zd_inv_2 sense_2 (.A(bit_line[2]), .Y(bit_line_n[2]));
  zd_inv_2 sense_3 (.A(bit_line[3]), .Y(bit_line_n[3]));
  zd_inv_2 sense_4 (.A(bit_line[4]), .Y(bit_line_n[4]));
  zd_inv_2 sense_5 (.A(bit_line[5]), .Y(bit_line_n[5]));
  zd_inv_2 sense_6 (.A(bit_line[6]), .Y(bit_line_n[6]));
  zd_inv_2 sense_7 (.A(bit_line[7]), .Y(bit_line_n[7]));

  zd_tgmux4_1 column_mux_0 (.A0(bit_line_n[0]), .A1(bit_line_n[1]), .A2(bit_line_n[2]), .A3(bit_line_n[3]),
                            .S0(column_select[0]), .S1(column_select[1]), .X(read_data_n[0]));
  zd_tgmux4_1 column_mux_1 (.A0(bit_line_n[4]), .A1(bit_line_n[5]), .A2(bit_line_n[6]), .A3(bit_line_n[7]),
                            .S0(column_select[0]), .S1(column_select[1]), .X(read_data_n[1]));

  // READ DATA
  zd_inv_2 read_driver_0 (.A(read_data_n[0]), .Y(read_data[0]));
  zd_inv_2 read_driver_1 (.A(read_data_n[1]), .Y(read_data[1]));

endmodule
