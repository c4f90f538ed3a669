# ---------------------------------------------------------------------------
# cell_row_count.toml    Statetable row with three inputs on a two-input cell
# ---------------------------------------------------------------------------
inputs  = ["A", "P"]
outputs = { Q = "IQ" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H H : - : H",
  "H L : - : N",
]
