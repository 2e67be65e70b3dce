Deck that uses a subcircuit it never defines
vsupply in 0 1
x1 in out missing_block
r1 out 0 1k
.end
