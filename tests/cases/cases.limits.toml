# Limits of the results table cases

[[spec]]
name = "model_agreement"
figure = "model.undershoot_error_pct"
max = 20
