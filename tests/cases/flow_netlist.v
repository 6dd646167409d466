module pll_ctrl (ref_clk,
    fb);
 input ref_clk;
 input fb;

 wire late_fb;
 wire \phase.late_reference ;
 wire \phase.reference_line.tap[1] ;

 sky130_fd_sc_hd__dlygate4sd3_1 \phase.feedback_line.stage[0].delay  (.A(fb),
    .X(late_fb));
 sky130_fd_sc_hd__dlygate4sd3_1 \phase.reference_line.stage[0].delay  (.A(clknet_0_ref_clk),
    .X(\phase.reference_line.tap[1] ));
 sky130_fd_sc_hd__dlygate4sd3_1 \phase.reference_line.stage[1].delay  (.A(\phase.reference_line.tap[1] ),
    .X(\phase.late_reference ));
 sky130_fd_sc_hd__dlygate4sd1_1 hold1 (.A(fb),
    .X(spare));
 sky130_fd_sc_hd__dlygate4sd3_1 hold2 (.A(reset_n),
    .X(net3));
 sky130_fd_sc_hd__buf_1 \phase.feedback_line.stage[1].delay  (.A(late_fb),
    .X(spare2));
endmodule
