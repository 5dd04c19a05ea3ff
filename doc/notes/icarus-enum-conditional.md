# Enumerated assignment from a conditional in Icarus

Icarus (iverilog -g2012) rejected `gear <= restart_one ? GEAR_ONE : GEAR_FOUR` in lubin_gear with "This assignment requires an explicit cast", while Verilator and slang accepted it. Icarus does not carry the enumerated type through the conditional operator. The assignment is now an if and else with one enumerated literal in each branch, which all three tools read alike.
