# ---------------------------------------------------------------------------
# cell_disagree.toml    Two rows that set and hold A=1 P=0 IQ=0
# ---------------------------------------------------------------------------
inputs  = ["A", "P"]
outputs = { Q = "IQ" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H : - : H",
  "H L : - : N",
  "H - : L : H",
]
