module hmix_seq (test, strobe);
 input test;
 input strobe;
 wire _000_;
 wire _001_;

 sg13g2_dfrbpq_1 \counter[0]$_DFFE_PN0P_  (.RESET_B(test),
    .D(_000_),
    .Q(_001_),
    .CLK(strobe));
 sg13g2_dfrbpq_1 \counter[1]$_DFFE_PN0P_  (.RESET_B(test),
    .D(_001_),
    .Q(_000_),
    .CLK(strobe));
 sg13g2_inv_1 _100_ (.A(_000_),
    .Y(_001_));
endmodule
