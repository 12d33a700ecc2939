module scrivet_trim (busy,
    clk,
    cmp,
    fail,
    own,
    rst_n,
    search,
    trim_clk,
    trim_req,
    code);
 output busy;
 input clk;
 input cmp;
 output fail;
 output own;
 input rst_n;
 output search;
 input trim_clk;
 input trim_req;
 output [5:0] code;

 wire \held[0] ;
 wire _001_;

 sky130_fd_sc_hd__dfrtp_1 \held[0]$_DFF_PN0_  (.D(cmp),
    .Q(\held[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__nand2_1 _100_ (.A(\held[0] ),
    .B(trim_req),
    .Y(code[5]));
 sky130_fd_sc_hd__inv_1 _101_ (.A(\held[0] ),
    .Y(code[0]));
 sky130_fd_sc_hd__ha_1 _102_ (.A(trim_clk),
    .B(\held[0] ),
    .COUT(busy),
    .SUM(_001_));
 sky130_fd_sc_hd__conb_1 tie (.LO(fail));
 sky130_fd_sc_hd__inv_1 _103_ (.A(cmp),
    .Y(own));
 sky130_fd_sc_hd__inv_1 _104_ (.A(cmp),
    .Y(search));
 sky130_fd_sc_hd__inv_1 _105_ (.A(cmp),
    .Y(code[1]));
 sky130_fd_sc_hd__inv_1 _106_ (.A(cmp),
    .Y(code[2]));
 sky130_fd_sc_hd__inv_1 _107_ (.A(cmp),
    .Y(code[3]));
 sky130_fd_sc_hd__inv_1 _108_ (.A(cmp),
    .Y(code[4]));
endmodule
