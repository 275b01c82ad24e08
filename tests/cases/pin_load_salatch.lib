cell ("test_salatch") {
    ff ("IQ", "IQN") { clocked_on : "SAE"; next_state : "BL"; }
    pin ("BL") { direction : "input"; rise_capacitance : 0.0031; fall_capacitance : 0.0032; }
    pin ("BLB") { direction : "input"; rise_capacitance : 0.0031; fall_capacitance : 0.0032; }
    pin ("SAE") { direction : "input"; clock : "true"; rise_capacitance : 0.0036; fall_capacitance : 0.0035; }
    pin ("OUT") { direction : "output"; function : "(IQ | !SAE)"; }
    pin ("OUTB") { direction : "output"; function : "(IQN | !SAE)"; }
}
