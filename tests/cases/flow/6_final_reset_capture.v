module wespa_logic (clk_2g,
    fail,
    ready,
    reg_read,
    reg_write,
    rst_n,
    word_valid,
    ctle_code,
    d2g,
    reg_addr,
    reg_rdata,
    reg_wdata,
    thr_code0,
    thr_code1,
    thr_code2,
    word);
 input clk_2g;
 output fail;
 output ready;
 input reg_read;
 input reg_write;
 input rst_n;
 output word_valid;
 output [2:0] ctle_code;
 input [23:0] d2g;
 input [4:0] reg_addr;
 output [15:0] reg_rdata;
 input [15:0] reg_wdata;
 output [7:0] thr_code0;
 output [7:0] thr_code1;
 output [7:0] thr_code2;
 output [31:0] word;


 BUFx2_ASAP7_75t_R input1282 (.A(d2g[0]),
    .Y(net1281));
 BUFx2_ASAP7_75t_R input1283 (.A(d2g[10]),
    .Y(net1282));
 BUFx2_ASAP7_75t_R input1284 (.A(d2g[11]),
    .Y(net1283));
 BUFx2_ASAP7_75t_R input1285 (.A(d2g[12]),
    .Y(net1284));
 BUFx2_ASAP7_75t_R input1286 (.A(d2g[13]),
    .Y(net1285));
 BUFx2_ASAP7_75t_R input1287 (.A(d2g[14]),
    .Y(net1286));
 BUFx2_ASAP7_75t_R input1288 (.A(d2g[15]),
    .Y(net1287));
 BUFx2_ASAP7_75t_R input1289 (.A(d2g[16]),
    .Y(net1288));
 BUFx2_ASAP7_75t_R input1290 (.A(d2g[17]),
    .Y(net1289));
 BUFx2_ASAP7_75t_R input1291 (.A(d2g[18]),
    .Y(net1290));
 BUFx2_ASAP7_75t_R input1292 (.A(d2g[19]),
    .Y(net1291));
 BUFx2_ASAP7_75t_R input1293 (.A(d2g[1]),
    .Y(net1292));
 BUFx2_ASAP7_75t_R input1294 (.A(d2g[20]),
    .Y(net1293));
 BUFx2_ASAP7_75t_R input1295 (.A(d2g[21]),
    .Y(net1294));
 BUFx2_ASAP7_75t_R input1296 (.A(d2g[22]),
    .Y(net1295));
 BUFx2_ASAP7_75t_R input1297 (.A(d2g[23]),
    .Y(net1296));
 BUFx2_ASAP7_75t_R input1298 (.A(d2g[2]),
    .Y(net1297));
 BUFx2_ASAP7_75t_R input1299 (.A(d2g[3]),
    .Y(net1298));
 BUFx2_ASAP7_75t_R input1300 (.A(d2g[4]),
    .Y(net1299));
 BUFx2_ASAP7_75t_R input1301 (.A(d2g[5]),
    .Y(net1300));
 BUFx2_ASAP7_75t_R input1302 (.A(d2g[6]),
    .Y(net1301));
 BUFx2_ASAP7_75t_R input1303 (.A(d2g[7]),
    .Y(net1302));
 BUFx2_ASAP7_75t_R input1304 (.A(d2g[8]),
    .Y(net1303));
 BUFx2_ASAP7_75t_R input1305 (.A(d2g[9]),
    .Y(net1304));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[0]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1281),
    .QN(_01077_),
    .RESETN(net1944),
    .SETN(net366));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[10]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1282),
    .QN(_01063_),
    .RESETN(net1940),
    .SETN(net367));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[11]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1283),
    .QN(_01062_),
    .RESETN(net1940),
    .SETN(net368));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[12]$_DFF_PN0_  (.CLK(clknet_leaf_13_clk_2g),
    .D(net1284),
    .QN(_01061_),
    .RESETN(net1940),
    .SETN(net369));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[13]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1285),
    .QN(_01060_),
    .RESETN(net1940),
    .SETN(net370));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[14]$_DFF_PN0_  (.CLK(clknet_leaf_13_clk_2g),
    .D(net1286),
    .QN(_00999_),
    .RESETN(net1940),
    .SETN(net371));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[15]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1287),
    .QN(_00235_),
    .RESETN(net1940),
    .SETN(net372));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[16]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1288),
    .QN(_00241_),
    .RESETN(net1945),
    .SETN(net373));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[17]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1289),
    .QN(_01285_),
    .RESETN(net1944),
    .SETN(net374));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[18]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1290),
    .QN(_01282_),
    .RESETN(net1940),
    .SETN(net375));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[19]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1291),
    .QN(_01228_),
    .RESETN(net1944),
    .SETN(net376));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[1]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1292),
    .QN(_01076_),
    .RESETN(net1944),
    .SETN(net377));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[20]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1293),
    .QN(_00289_),
    .RESETN(net1945),
    .SETN(net378));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[21]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1294),
    .QN(_01208_),
    .RESETN(net1944),
    .SETN(net379));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[22]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1295),
    .QN(_01207_),
    .RESETN(net1944),
    .SETN(net380));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[23]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1296),
    .QN(_01180_),
    .RESETN(net1944),
    .SETN(net381));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[2]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1297),
    .QN(_01075_),
    .RESETN(net1944),
    .SETN(net382));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[3]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1298),
    .QN(_01074_),
    .RESETN(net1944),
    .SETN(net383));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[4]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1299),
    .QN(_01072_),
    .RESETN(net1944),
    .SETN(net384));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[5]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1300),
    .QN(_01069_),
    .RESETN(net1944),
    .SETN(net385));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[6]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1301),
    .QN(_01068_),
    .RESETN(net1944),
    .SETN(net386));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[7]$_DFF_PN0_  (.CLK(clknet_leaf_15_clk_2g),
    .D(net1302),
    .QN(_01067_),
    .RESETN(net1944),
    .SETN(net387));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[8]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1303),
    .QN(_00997_),
    .RESETN(net1940),
    .SETN(net388));
 DFFASRHQNx1_ASAP7_75t_R \u_deser.captured[9]$_DFF_PN0_  (.CLK(clknet_leaf_14_clk_2g),
    .D(net1304),
    .QN(_01065_),
    .RESETN(net1940),
    .SETN(net389));
endmodule
