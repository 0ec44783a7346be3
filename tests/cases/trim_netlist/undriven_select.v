module lbg_trim_decoder (select_n,
    trim);
 output [15:0] select_n;
 input [3:0] trim;

 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net36;

 sky130_fd_sc_hd__nand4b_1 _08_ (.A_N(net1),
    .B(net4),
    .C(net36),
    .D(net3),
    .Y(net10));
 sky130_fd_sc_hd__nand4b_1 _09_ (.A_N(net36),
    .B(net3),
    .C(net1),
    .D(net4),
    .Y(net9));
 sky130_fd_sc_hd__nand4bb_1 _10_ (.A_N(net36),
    .B_N(net1),
    .C(net4),
    .D(net3),
    .Y(net8));
 sky130_fd_sc_hd__nand4b_1 _11_ (.A_N(net3),
    .B(net36),
    .C(net1),
    .D(net4),
    .Y(net7));
 sky130_fd_sc_hd__nand4bb_1 _12_ (.A_N(net3),
    .B_N(net1),
    .C(net36),
    .D(net4),
    .Y(net6));
 sky130_fd_sc_hd__nand4bb_1 _13_ (.A_N(net36),
    .B_N(net3),
    .C(net1),
    .D(net4),
    .Y(net20));
 sky130_fd_sc_hd__or4b_1 _14_ (.A(net3),
    .B(net1),
    .C(net2),
    .D_N(net4),
    .X(net19));
 sky130_fd_sc_hd__nand4b_1 _15_ (.A_N(net4),
    .B(net3),
    .C(net1),
    .D(net36),
    .Y(net18));
 sky130_fd_sc_hd__nand4bb_1 _16_ (.A_N(net1),
    .B_N(net4),
    .C(net36),
    .D(net3),
    .Y(net17));
 sky130_fd_sc_hd__nand4bb_1 _17_ (.A_N(net36),
    .B_N(net4),
    .C(net1),
    .D(net3),
    .Y(net16));
 sky130_fd_sc_hd__or4b_1 _18_ (.A(net4),
    .B(net1),
    .C(net2),
    .D_N(net3),
    .X(net15));
 sky130_fd_sc_hd__nand4bb_1 _19_ (.A_N(net3),
    .B_N(net4),
    .C(net1),
    .D(net36),
    .Y(net14));
 sky130_fd_sc_hd__or4b_4 _20_ (.A(net4),
    .B(net3),
    .C(net1),
    .D_N(net2),
    .X(net13));
 sky130_fd_sc_hd__or4b_1 _21_ (.A(net4),
    .B(net3),
    .C(net2),
    .D_N(net1),
    .X(net12));
 sky130_fd_sc_hd__or4_4 _22_ (.A(net4),
    .B(net3),
    .C(net1),
    .D(net2),
    .X(net5));
 sky130_fd_sc_hd__nand4_1 _23_ (.A(net4),
    .B(net1),
    .C(net3),
    .D(net36),
    .Y(net11));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(trim[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(trim[1]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(trim[2]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input4 (.A(trim[3]),
    .X(net4));
 sky130_fd_sc_hd__buf_6 output12 (.A(net12),
    .X(select_n[1]));
 sky130_fd_sc_hd__buf_6 output13 (.A(net13),
    .X(select_n[2]));
 sky130_fd_sc_hd__buf_6 output15 (.A(net15),
    .X(select_n[4]));
 sky130_fd_sc_hd__buf_6 output19 (.A(net19),
    .X(select_n[8]));
 sky130_fd_sc_hd__buf_6 output5 (.A(net5),
    .X(select_n[0]));
 sky130_fd_sc_hd__buf_12 place21 (.A(net9),
    .X(select_n[13]));
 sky130_fd_sc_hd__buf_12 place22 (.A(net8),
    .X(select_n[12]));
 sky130_fd_sc_hd__buf_12 place23 (.A(net7),
    .X(select_n[11]));
 sky130_fd_sc_hd__buf_12 place24 (.A(net6),
    .X(select_n[10]));
 sky130_fd_sc_hd__buf_12 place25 (.A(net20),
    .X(net40));
 sky130_fd_sc_hd__buf_12 place26 (.A(net18),
    .X(select_n[7]));
 sky130_fd_sc_hd__buf_12 place27 (.A(net17),
    .X(select_n[6]));
 sky130_fd_sc_hd__buf_12 place28 (.A(net16),
    .X(select_n[5]));
 sky130_fd_sc_hd__buf_12 place29 (.A(net14),
    .X(select_n[3]));
 sky130_fd_sc_hd__buf_12 place30 (.A(net11),
    .X(select_n[15]));
 sky130_fd_sc_hd__buf_12 place31 (.A(net10),
    .X(select_n[14]));
 sky130_fd_sc_hd__buf_4 place36 (.A(net2),
    .X(net36));
endmodule
