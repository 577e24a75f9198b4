include = "signoff/segmora.limits.toml"

[[bench]
name = "cell_snm"
