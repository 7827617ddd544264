// A source that does not compile: the bench must fail, not read a figure.
module logic_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
