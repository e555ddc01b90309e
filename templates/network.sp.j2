* input network from a {{ "%.0f" | format(z0_ohm) }} ohm source, as on the board: series L of Q {{ "%.0f" | format(q_inductor) }} from
* the source and shunt C of Q {{ "%.0f" | format(q_capacitor) }} at RFDET, each loss as a series resistance at
* {{ "%.2f" | format(frequency_ghz) }} GHz (designs/envelope_detector_network.record.toml)
RSRC SRC SRCO {{ "%.6g" | format(z0_ohm) }}
LNET SRCO NL {{ "%.6g" | format(inductor_h) }}
RLNET NL RFDET {{ "%.6g" | format(inductor_esr_ohm) }}
CNET RFDET NC {{ "%.6g" | format(capacitor_f) }}
RCNET NC 0 {{ "%.6g" | format(capacitor_esr_ohm) }}
