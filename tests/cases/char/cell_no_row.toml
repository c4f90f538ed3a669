# ---------------------------------------------------------------------------
# cell_no_row.toml    Statetable with no row for A=1 P=0
# ---------------------------------------------------------------------------
inputs  = ["A", "P"]
outputs = { Q = "IQ" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H : - : H",
]
