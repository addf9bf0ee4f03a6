# Forced start states with the stack nodes held

The first tspc_start run forced every node of each stage, including the series-stack nodes a, b and c, to mid-rail or to a contradictory level. At ss_hot and ff_cold ngspice reported a singular matrix in the operating point (Np2's internal drain between the held nodes a and x), which the runner treats as a failure, and at ss_hot and 6.5 GHz the first stage took two input edges to resolve from the all-mid-rail state. The stack nodes are set by their neighbours within a few picoseconds, so holding them only pins both ends of a series device. The bench now forces the storage and output nodes x, y, d, q and qb, and every stage then toggles from the first input edge at all three corners.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
