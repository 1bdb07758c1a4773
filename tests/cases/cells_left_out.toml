# ----------------------------------------------------------------------------
# cells_left_out.toml  Cell configuration with a planted left-out arc
# ----------------------------------------------------------------------------

# ---- Active cells ------------------------------------------------------------

# Cells that characterise and liberty build now, in library order.
active = ["sky130_fd_sc_hd__inv_2"]

# ---- Functions ---------------------------------------------------------------

# Each output pin's function, in Liberty syntax. Every other signal port of the
# kit's subcircuit is an input.
[cell.sky130_fd_sc_hd__inv_2]
function = { Y = "(!A)" }

[cell.sky130_fd_sc_hd__nand3_1]
function = { Y = "!(A & B & C)" }

[cell.sky130_fd_sc_hd__a21oi_2]
function = { Y = "!((A1 & A2) | B1)" }

[cell.sky130_fd_sc_hd__o211ai_1]
function = { Y = "!((A1 | A2) & B1 & C1)" }

[cell.sky130_fd_sc_hd__xor2_1]
function = { X = "(A ^ B)" }

[cell.sky130_fd_sc_hd__buf_8]
function = { X = "(A)" }

# ---- Left-out items ------------------------------------------------------------

# A deliberate test item, planted in this copy of the configuration only: the
# liberty test leaves B->Y of nand3_1 out at tt_025C_1v80. Its error and run
# are placeholders that no run measured.
[[left_out]]
cell   = "sky130_fd_sc_hd__nand3_1"
arc    = "B->Y"
corner = "tt_025C_1v80"
error  = "placeholder 0 ps"
run    = "postcorner validate tt 2000-01-01T00:00Z at commit 0000000"
