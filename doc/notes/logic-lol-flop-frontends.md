# logic: the lol flip-flop and a function body that two front ends read differently

The lol pin is now the sticky loss-of-lock flip-flop itself, with an asynchronous reset and an asynchronous set from the watchdog's missing flag, so that it rises with clk_ref stopped. Yosys's read_slang front end rejects a flip-flop with two asynchronous controls ("multiple asynchronous loads unsupported"), and the first form of the register block also failed in read_verilog -sv, which took `return` inside the ratio-mapping function as a syntax error. The function now assigns its result to its own name, and the flip-flop keeps its two controls, which read_verilog -sv maps to one set-reset cell (the kit's dfbbp, with the warning "Complex async reset"). The kit's stock flow and tb/reset.py both read the RTL with read_verilog -sv, so read_slang is not used on it.
