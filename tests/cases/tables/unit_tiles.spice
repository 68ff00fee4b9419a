* unit_tiles, a table test case: three tiles of unit_pair
.subckt unit_tiles drain_a_1 gate_a_1 source_a_1 drain_b_1 gate_b_1 source_b_1 drain_a_2 gate_a_2 source_a_2 drain_b_2 gate_b_2 source_b_2 drain_a_3 gate_a_3 source_a_3 drain_b_3 gate_b_3 source_b_3 body
X1 drain_a_1 gate_a_1 source_a_1 drain_b_1 gate_b_1 source_b_1 body unit_pair
X2 drain_a_2 gate_a_2 source_a_2 drain_b_2 gate_b_2 source_b_2 body unit_pair
X3 drain_a_3 gate_a_3 source_a_3 drain_b_3 gate_b_3 source_b_3 body unit_pair
.ends unit_tiles
