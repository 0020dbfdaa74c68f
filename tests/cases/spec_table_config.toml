[[spec]]
name = "restart"
figure = "restart.restart_us"
max = 50
unit = "us"
about = "Restart"
