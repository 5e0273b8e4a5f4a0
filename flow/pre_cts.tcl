# clockgen clock net

# Leave the clock net unbuffered. Its ten registers sit at most 86 um of Manhattan distance
# from the port, so the port's driver serves them directly, and each clock buffer would add
# its own switching instant to every master edge of every stage simulation.
set_cts_config -skip_nets [get_nets clk]
