cell ("test_latch") {
    ff ("IQ", "IQN") { clocked_on : "Q"; next_state : "D"; }
    pin ("D") { direction : "input"; rise_capacitance : 0.0016; fall_capacitance : 0.0014; }
    pin ("Q") { direction : "output"; function : "IQ"; }
}
