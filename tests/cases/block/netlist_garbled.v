module zd_periphery (enable,
    word_line);
 input enable;
 output [1:0] word_line;

 zd_buf_2 word_driver_0 (.A(enable),
    .X(word_line[0]));
 zd_buf_2 word_driver_1 .A(enable) .X(word_line[1]) ;
 zd_inv_2 zd_inv_2 zd_inv_2;
endmodule
