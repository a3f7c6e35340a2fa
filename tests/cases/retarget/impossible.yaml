# a constraint set that cannot hold: a must be 10 below b, b at most 5 above a
nodes: [a, b]
arcs:
  - [a, b, 10, "width (test)"]
  - [b, a, -5, "upper bound (test)"]
