* Written in the form of write_cdl: escaped names, a continuation and a slash

*.BUSDELIMITER [

.SUBCKT buffers A[0] A[1] Y[0] Y[1] VSS VDD
XY\[0\]$_inv_ net\[0\] A[0] VDD VSS sg13g2_inv_1
Xhold1 Y[0] net\[0\]
+ VDD VSS sg13g2_inv_1
Xinput2 n$2 A[1] VDD VSS sg13g2_buf_1
Xoutput3 Y[1] n$2 VDD VSS / sg13g2_buf_1
.ENDS buffers

.SUBCKT other B VDD VSS
Xother B B VDD VSS sg13g2_inv_1
.ENDS other
