module seq (clk,
    enable,
    ready,
    rst,
    go);
 input clk;
 input enable;
 output ready;
 output rst;
 output go;

 wire net1;
 wire one;
 wire \state$q ;

 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__dfrtp_1 \state$_DFF_PN0_  (.D(one),
    .Q(\state$q ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__buf_2 input1 (.A(enable),
    .X(net1));
 sky130_fd_sc_hd__buf_2 output1 (.A(\state$q ),
    .X(go));
 sky130_fd_sc_hd__inv_1 output2 (.A(\state$q ),
    .Y(rst));
 sky130_fd_sc_hd__buf_2 output3 (.A(\state$q ),
    .X(ready));
endmodule
