"""lavmul measurements, code arithmetic and loop model."""
