loss_db = 5.0
loss_at_hz = 4e9
