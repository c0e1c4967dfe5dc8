[[spec]]
name = "sfdr"
about = "SFDR, 64-point record"

[[spec]]
name = "model"
about = "model distance"
