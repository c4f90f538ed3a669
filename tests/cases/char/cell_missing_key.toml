# ---------------------------------------------------------------------------
# cell_missing_key.toml    Cell with no outputs table
# ---------------------------------------------------------------------------
inputs = ["A", "P"]

[statetable]
nodes = ["IQ"]
rows = [
  "L - : - : L",
  "H H : - : H",
  "H L : - : N",
]
