module hmix_seq (test, strobe);
 input test;
 input strobe;
 wire _000_;

 sg13g2_inv_1 _100_ (.A(test),
    .Y(_000_));
endmodule
