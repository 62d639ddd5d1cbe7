# A rule file cut off in the middle of a table
version = 1
kit = "ihp-sg13g2"
grid = 0.005

[row
site = "CoreSiteHV33"
