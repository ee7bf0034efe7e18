# A template file cut off mid-line, as a failed write would leave it.
site_name = "CoreSite"
site_width = 0.48
vss_rail = [-0.22, 0.2
