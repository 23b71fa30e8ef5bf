[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 9

[[spec]]
name = "nf_typical"
figure = "noise.nf_max_db"
max = 5.0
corners = ["tt"]
