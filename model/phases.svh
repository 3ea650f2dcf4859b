// One 250 ns clock cycle of the phases of benches/phases.inc: ph1e and ph2e fall 3 ns
// before ph1 and ph2. Included inside a bench module that declares the four phases.
task automatic cycle();
    ph1 = 1'b1;
    ph1e = 1'b1;
    #114 ph1e = 1'b0;
    #3 ph1 = 1'b0;
    #8 ph2 = 1'b1;
    ph2e = 1'b1;
    #114 ph2e = 1'b0;
    #3 ph2 = 1'b0;
    #8;
endtask
