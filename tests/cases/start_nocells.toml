[spice]
options = "method=gear reltol=1e-4"
