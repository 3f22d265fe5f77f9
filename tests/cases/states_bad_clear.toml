# Flip-flop with a two-pin clear, made for the tests
name = "states_bad_clear"
kind = "ff"
stored_pin = "Q"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[ff]
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B & D"
