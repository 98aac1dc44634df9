.SUBCKT zd_buf_2 VSS A X VDD
X$1 VSS A X VDD pair
.ENDS zd_buf_2
