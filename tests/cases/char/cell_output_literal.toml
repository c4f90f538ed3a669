# ---------------------------------------------------------------------------
# cell_output_literal.toml    Output that follows no internal node
# ---------------------------------------------------------------------------
inputs  = ["A", "P"]
outputs = { Q = "IQ", QN = "!A" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H : - : H",
  "H L : - : N",
]
