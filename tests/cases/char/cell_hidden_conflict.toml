# ---------------------------------------------------------------------------
# cell_hidden_conflict.toml    Three-input AND, last row contradicts the first
# ---------------------------------------------------------------------------
# Every stable state next to A=0 B=0 C=1 holds IQ=0, so IQ=1 is never
# presented there and the last row is never tried.
inputs  = ["A", "B", "C"]
outputs = { Q = "IQ" }

[statetable]
nodes = ["IQ"]
rows = [
  "L - - : - : L",
  "- L - : - : L",
  "- - L : - : L",
  "H H H : - : H",
  "L L H : H : H",
]
