module zd_periphery (enable,
    address,
    bit_line,
    column,
    read_data,
    word_line);
 input enable;
 input [1:0] address;
 input [7:0] bit_line;
 input [1:0] column;
 output [1:0] read_data;
 output [1:0] word_line;

 wire \address_n[0] ;
 wire \address_n[1] ;
 wire enable_n;
 wire row_enable;
 wire \select_n[0] ;
 wire \select_n[1] ;
 wire \column_select[0] ;
 wire \column_select[1] ;
 wire \read_data_n[0] ;
 wire \read_data_n[1] ;
 wire net1;

 zd_inv_2 address_complement_0 (.A(address[0]),
    .Y(\address_n[0] ));
 zd_inv_2 address_complement_1 (.A(address[1]),
    .Y(\address_n[1] ));
 zd_aoi22_1 access (.A1(enable),
    .A2(address[0]),
    .B1(enable),
    .B2(\address_n[0] ),
    .Y(enable_n));
 zd_aoi22_1 access_spare (.A1(enable),
    .A2(address[1]),
    .B1(enable),
    .B2(\address_n[1] ),
    .Y(net1));
 zd_nor4_1 row_enable_0 (.A(enable_n),
    .B(net1),
    .C(enable_n),
    .D(net1),
    .Y(row_enable));
 zd_nor4_1 row_enable_1 (.A(net1),
    .B(enable_n),
    .C(net1),
    .D(enable_n),
    .Y());
 zd_nand4_1 decode_0 (.A(\address_n[1] ),
    .B(\address_n[0] ),
    .C(row_enable),
    .D(row_enable),
    .Y(\select_n[0] ));
 zd_nand4_1 decode_1 (.A(\address_n[1] ),
    .B(address[0]),
    .C(row_enable),
    .D(row_enable),
    .Y(\select_n[1] ));
 zd_buf_2 word_driver_0 (.A(\select_n[0] ),
    .X(word_line[0]));
 zd_buf_2 word_driver_1 (.A(\select_n[1] ),
    .X(word_line[1]));
 sg13g2_buf_2 rebuffer1 (.A(column[0]),
    .X(\column_select[0] ));
 sg13g2_buf_2 rebuffer2 (.A(column[1]),
    .X(\column_select[1] ));
 zd_tgmux4_1 column_mux_0 (.A0(bit_line[0]),
    .A1(bit_line[1]),
    .A2(bit_line[2]),
    .A3(bit_line[3]),
    .S0(\column_select[0] ),
    .S1(\column_select[1] ),
    .X(\read_data_n[0] ));
 assign read_data[0] = \read_data_n[0] ;
 assign read_data[1] = \read_data_n[1] ;
endmodule
