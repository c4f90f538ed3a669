# ---------------------------------------------------------------------------
# cell_node_count.toml    Two-node statetable row that gives one next state
# ---------------------------------------------------------------------------
inputs  = ["R1", "R2"]
outputs = { G1 = "IQ1", G2 = "IQ2" }

[statetable]
nodes = ["IQ1", "IQ2"]
rows = [
  "L L : - - : L L",
  "H L : - - : H",
  "L H : - - : L H",
  "H H : - - : N N",
]
