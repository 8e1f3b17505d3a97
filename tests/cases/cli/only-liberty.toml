corners = ["tt"]
[liberty]
[[liberty.cell]]
name = "BUFx10_ASAP7_75t_R"
