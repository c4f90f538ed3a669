# ---------------------------------------------------------------------------
# cell_unknown_symbol.toml    Statetable row with an X input
# ---------------------------------------------------------------------------
inputs  = ["A", "P"]
outputs = { Q = "IQ" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H : - : H",
  "H X : - : N",
]
