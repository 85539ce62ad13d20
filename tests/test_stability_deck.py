import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stability_deck  # noqa: E402

BIAS = """.subckt bias VCC VSS VBQ VBRF VBLO VBT VBN
XMB VCC replica_drain VBT VSS sg13_hv_nmos w=20u l=1u ; follower
XCR replica_drain VSS cap_cmim w=50u l=50u
XMF ctat_gate follower_gate vbe_node VSS sg13_hv_nmos w=10u l=1u
+ ng=1
XCF follower_gate VSS cap_cmim w=11.5u l=11.5u
.ends bias
"""


def subcircuit(text, name):
    lines = text.split("\n")
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}", start) + 1]


class OpenedGate(unittest.TestCase):
    def test_each_loop_opens_its_own_gate_only(self):
        text = stability_deck.deck(BIAS)
        replica = subcircuit(text, "bias_open_replica")
        self.assertIn("XMB VCC loop_gate VBT VSS sg13_hv_nmos w=20u l=1u", replica)
        self.assertIn("XMB_GATE_LOAD VBT replica_drain VBT VSS sg13_hv_nmos w=20u l=1u", replica)
        self.assertIn("XMF ctat_gate follower_gate vbe_node VSS sg13_hv_nmos w=10u l=1u ng=1", replica)
        vbe = subcircuit(text, "bias_open_vbe")
        self.assertIn("XMF ctat_gate loop_gate vbe_node VSS sg13_hv_nmos w=10u l=1u ng=1", vbe)
        self.assertIn("XMF_GATE_LOAD vbe_node follower_gate vbe_node VSS sg13_hv_nmos w=10u l=1u ng=1", vbe)
        self.assertIn("XMB VCC replica_drain VBT VSS sg13_hv_nmos w=20u l=1u", vbe)

    def test_loop_gain_is_the_negated_return(self):
        text = stability_deck.deck(BIAS)
        self.assertIn("let replica_gain = -v(xreplica.replica_drain)/v(replica_gate)", text)
        self.assertIn("let vbe_gain = -v(xvbe.follower_gate)/v(vbe_gate)", text)
        self.assertIn("let replica_margin_deg = 180 + replica_phase_deg", text)

    def test_smaller_margin_is_taken(self):
        line = next(line for line in stability_deck.deck(BIAS).split("\n") if line.startswith("let phase_margin_deg"))
        expression = line.split("=", 1)[1].replace("replica_margin_deg", "{a}").replace("vbe_margin_deg", "{b}")
        for a, b in ((50.0, 70.0), (70.0, 50.0)):
            self.assertAlmostEqual(eval(expression.format(a=a, b=b)), 50.0)

    def test_gate_moved_elsewhere_fails(self):
        with self.assertRaisesRegex(stability_deck.DeckError, "XMF .*follower_gate"):
            stability_deck.deck(BIAS.replace("ctat_gate follower_gate vbe_node", "ctat_gate other_gate vbe_node"))

    def test_missing_device_fails(self):
        text = "\n".join(line for line in BIAS.split("\n") if not line.startswith("XMB "))
        with self.assertRaisesRegex(stability_deck.DeckError, "0 devices named XMB"):
            stability_deck.deck(text)

    def test_missing_or_cut_subcircuit_fails(self):
        with self.assertRaises(stability_deck.DeckError):
            stability_deck.deck("")
        with self.assertRaises(stability_deck.DeckError):
            stability_deck.deck(BIAS.replace(".ends bias", ""))

    def test_changed_ports_fail(self):
        with self.assertRaisesRegex(stability_deck.DeckError, "ports"):
            stability_deck.deck(BIAS.replace("VBT VBN\n", "VBT\n", 1))


if __name__ == "__main__":
    unittest.main()
