* analyses of the deck sweeps_op: the operating point at the sweep's start, every node saved
op
write sweeps_op.raw all
