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


 BUFx2_ASAP7_75t_L input578 (.A(d2g[0]),
    .Y(net577));
 BUFx2_ASAP7_75t_L input579 (.A(d2g[10]),
    .Y(net578));
 BUFx2_ASAP7_75t_L input580 (.A(d2g[11]),
    .Y(net579));
 BUFx2_ASAP7_75t_L input581 (.A(d2g[12]),
    .Y(net580));
 BUFx2_ASAP7_75t_L input582 (.A(d2g[13]),
    .Y(net581));
 BUFx2_ASAP7_75t_L input583 (.A(d2g[14]),
    .Y(net582));
 BUFx2_ASAP7_75t_L input584 (.A(d2g[15]),
    .Y(net583));
 BUFx2_ASAP7_75t_L input585 (.A(d2g[16]),
    .Y(net584));
 BUFx2_ASAP7_75t_L input586 (.A(d2g[17]),
    .Y(net585));
 BUFx2_ASAP7_75t_L input587 (.A(d2g[18]),
    .Y(net586));
 BUFx2_ASAP7_75t_L input588 (.A(d2g[19]),
    .Y(net587));
 BUFx2_ASAP7_75t_L input589 (.A(d2g[1]),
    .Y(net588));
 BUFx2_ASAP7_75t_L input590 (.A(d2g[20]),
    .Y(net589));
 BUFx2_ASAP7_75t_L input591 (.A(d2g[21]),
    .Y(net590));
 BUFx2_ASAP7_75t_L input592 (.A(d2g[22]),
    .Y(net591));
 BUFx2_ASAP7_75t_L input593 (.A(d2g[23]),
    .Y(net592));
 BUFx2_ASAP7_75t_L input594 (.A(d2g[2]),
    .Y(net593));
 BUFx2_ASAP7_75t_L input595 (.A(d2g[3]),
    .Y(net594));
 BUFx2_ASAP7_75t_L input596 (.A(d2g[4]),
    .Y(net595));
 BUFx2_ASAP7_75t_L input597 (.A(d2g[5]),
    .Y(net596));
 BUFx2_ASAP7_75t_L input598 (.A(d2g[6]),
    .Y(net597));
 BUFx2_ASAP7_75t_L input599 (.A(d2g[7]),
    .Y(net598));
 BUFx2_ASAP7_75t_L input600 (.A(d2g[8]),
    .Y(net599));
 BUFx2_ASAP7_75t_L input601 (.A(d2g[9]),
    .Y(net600));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[0]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net577),
    .QN(_0757_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[10]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net578),
    .QN(_0745_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[11]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net579),
    .QN(_0744_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[12]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net580),
    .QN(_0743_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[13]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net581),
    .QN(_0767_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[14]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net582),
    .QN(_0766_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[15]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net583),
    .QN(_0765_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[16]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net584),
    .QN(_0764_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[17]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net585),
    .QN(_0055_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[18]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net586),
    .QN(_0762_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[19]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net587),
    .QN(_0056_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[1]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net588),
    .QN(_0756_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[20]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net589),
    .QN(_0760_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[21]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net590),
    .QN(_0759_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[22]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net591),
    .QN(_0758_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[23]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net592),
    .QN(_0689_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[2]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net593),
    .QN(_0063_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[3]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net594),
    .QN(_0754_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[4]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net595),
    .QN(_0753_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[5]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net596),
    .QN(_0751_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[6]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net597),
    .QN(_0750_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[7]$_DFF_P_  (.CLK(clknet_leaf_6_clk_2g),
    .D(net598),
    .QN(_0748_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[8]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net599),
    .QN(_0747_));
 DFFHQNx1_ASAP7_75t_L \u_deser.captured[9]$_DFF_P_  (.CLK(clknet_leaf_7_clk_2g),
    .D(net600),
    .QN(_0094_));
endmodule
