include = "x"
[[spec]]
name = "a"
cells = ["core",
  "cmp"]
