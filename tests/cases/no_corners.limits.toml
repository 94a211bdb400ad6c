kind = "analog"

[[spec]]
name = "idd"
figure = "supply.idd_ua"
max = 400
