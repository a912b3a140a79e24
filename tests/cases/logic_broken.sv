module broken;
    logic a
endmodule
