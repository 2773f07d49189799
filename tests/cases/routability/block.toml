# Circuit and floorplan of the routability block. Every width comes from the LEF files under test.
top = "routability_block"

# Cell area over core area, without fill, that the row length is chosen for. The check's limit is 0.70.
utilisation = 0.78

# kit cells
flip_flop = { cell = "sg13g2_dfrbpq_1", data = "D", clock = "CLK", reset = "RESET_B", output = "Q" }
flip_flops = 8
clock_buffer = "sg13g2_buf_4"
neighbours = ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nor2_1", "sg13g2_and2_1", "sg13g2_inv_2",
              "sg13g2_o21ai_1", "sg13g2_buf_2"]
select_buffer = "sg13g2_buf_2"
enable_gate = "sg13g2_nor2_1"
reader = "sg13g2_inv_1"
combiner = "sg13g2_nand2_1"
fill = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"]

# Selectors form chains, each output into the next one's chain input, and share their select nets.
[family.MUX2I]
chain = { input = "D0", output = "Y", length = 7 }
shared = ["S"]

# Three-state drivers share bus nets, and driver j of every bus shares enable net j.
[family.TINV]
bus = { output = "Y", enable = "EN", drivers = 4 }

# Three-state buffers share bus nets like the inverters.
[family.TBUF]
bus = { output = "Y", enable = "EN", drivers = 4 }
