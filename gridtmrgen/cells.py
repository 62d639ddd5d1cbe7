# Cell layouts on the flexcell canvas
from c4m.flexcell import activecolumnscell as _acc
from c4m.flexcell import factory as _fab


class Maj3(_acc.ActiveColumnsCell):
    """Mirror majority gate and output inverter.

    The diffusion runs x B vss A x C out A n1 B vss | out-inverter Y. B gates are
    joined in poly across the middle row; A and C have split gates so that the
    B row can pass between their NFET and PFET stubs.
    """

    def build_generator(self):
        ckt = self.circuit

        # nets
        a = ckt.new_net(name="a", external=True)
        b = ckt.new_net(name="b", external=True)
        c = ckt.new_net(name="c", external=True)
        y = ckt.new_net(name="y", external=True)
        out = ckt.new_net(name="_out", external=False)
        x = ckt.new_net(name="_x", external=False)
        px = ckt.new_net(name="_px", external=False)
        n1 = ckt.new_net(name="_n1", external=False)
        p1 = ckt.new_net(name="_p1", external=False)

        # diffusion columns
        x_nsd0 = self.signal_nsd(name="x_nsd0", net=x, with_contact=True)
        px_psd0 = self.signal_psd(name="px_psd0", net=px, with_contact=True)
        sd0 = self.activecolumn(name="sd0", connect=False, elements=(x_nsd0, px_psd0))

        xb_nmos = self.nmos(name="xb_nmos", net=b, w_size="min")
        xb_knot = self.polyknot(name="xb_knot", net=b)
        xb_pmos = self.pmos(name="xb_pmos", net=b, w_size="min")
        gate_xb = self.activecolumn(name="gate_xb", connect=True, elements=(xb_nmos, xb_knot, xb_pmos))

        sd1 = self.activecolumn(name="sd1", connect=False, elements=(
            self.vss_sd(name="vss_sd0"), self.vdd_sd(name="vdd_sd0"),
        ))

        xa_nmos = self.nmos(name="xa_nmos", net=a, w_size="min")
        xa_pmos = self.pmos(name="xa_pmos", net=a, w_size="min")
        gate_xa = self.activecolumn(name="gate_xa", connect=False, elements=(xa_nmos, xa_pmos))

        x_nsd1 = self.signal_nsd(name="x_nsd1", net=x, with_contact=True)
        px_psd1 = self.signal_psd(name="px_psd1", net=px, with_contact=True)
        sd2 = self.activecolumn(name="sd2", connect=False, elements=(x_nsd1, px_psd1))

        c_nmos = self.nmos(name="c_nmos", net=c, w_size="min")
        c_pmos = self.pmos(name="c_pmos", net=c, w_size="min")
        gate_c = self.activecolumn(name="gate_c", connect=False, elements=(c_nmos, c_pmos))

        out_nsd = self.signal_nsd(name="out_nsd", net=out, with_contact=True)
        out_psd = self.signal_psd(name="out_psd", net=out, with_contact=True)
        sd3 = self.activecolumn(name="sd3", connect=False, elements=(out_nsd, out_psd))

        aba_nmos = self.nmos(name="aba_nmos", net=a, w_size="min")
        aba_pmos = self.pmos(name="aba_pmos", net=a, w_size="min")
        gate_aba = self.activecolumn(name="gate_aba", connect=False, elements=(aba_nmos, aba_pmos))

        sd4 = self.activecolumn(name="sd4", connect=False, elements=(
            self.signal_nsd(name="n1_nsd", net=n1, with_contact=False),
            self.signal_psd(name="p1_psd", net=p1, with_contact=False),
        ))

        abb_nmos = self.nmos(name="abb_nmos", net=b, w_size="min")
        abb_knot = self.polyknot(name="abb_knot", net=b)
        abb_pmos = self.pmos(name="abb_pmos", net=b, w_size="min")
        gate_abb = self.activecolumn(name="gate_abb", connect=True, elements=(abb_nmos, abb_knot, abb_pmos))

        sd5 = self.activecolumn(name="sd5", connect=False, elements=(
            self.vss_sd(name="vss_sd1"), self.vdd_sd(name="vdd_sd1"),
        ))

        inv_nmos = self.nmos(name="inv_nmos", net=out, w_size="min")
        inv_pmos = self.pmos(name="inv_pmos", net=out, w_size="min")

        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)

        # poly pads
        a_npad = self.polypad(name="a_npad", net=a, left=gate_xb)
        a_ppad = self.polypad(name="a_ppad", net=a, left=gate_xb)
        c_npad = self.polypad(name="c_npad", net=c)
        c_ppad = self.polypad(name="c_ppad", net=c)
        b_pad = self.polypad(name="b_pad", net=b, left=gate_aba)
        inv_npad = self.polypad(name="inv_npad", net=out, left=gate_abb)
        inv_ppad = self.polypad(name="inv_ppad", net=out, left=gate_abb)

        gate_inv = self.activecolumn(
            name="gate_inv", connect=False, elements=(inv_nmos, inv_pmos), left=(inv_npad, inv_ppad),
        )
        sd6 = self.activecolumn(name="sd6", connect=False, elements=(y_nsd, y_psd))

        # poly rows, bottom to top
        c_nrow = self.polyrow(name="c_nrow", elements=(c_nmos, c_npad))
        inv_nrow = self.polyrow(name="inv_nrow", elements=(inv_npad, inv_nmos))
        a_nrow = self.polyrow(name="a_nrow", elements=(a_npad, xa_nmos, aba_nmos))
        b_row = self.polyrow(name="b_row", elements=(xb_knot, b_pad, abb_knot))
        a_prow = self.polyrow(name="a_prow", elements=(a_ppad, xa_pmos, aba_pmos))
        c_prow = self.polyrow(name="c_prow", elements=(c_pmos, c_ppad))
        inv_prow = self.polyrow(name="inv_prow", elements=(inv_ppad, inv_pmos))

        # x and px joins, one Metal1 row just inside each device row
        x_knot0 = self.m1knot(name="x_knot0", net=x)
        x_knot1 = self.m1knot(name="x_knot1", net=x)
        px_knot0 = self.m1knot(name="px_knot0", net=px)
        px_knot1 = self.m1knot(name="px_knot1", net=px)
        x_row = self.m1row(name="x_row", elements=(x_knot0, x_knot1))
        px_row = self.m1row(name="px_row", elements=(px_knot0, px_knot1))
        sd0_cols = self.multim1column(name="sd0_cols", columns=(
            self.m1column(name="x_col0", elements=(x_nsd0, x_knot0)),
            self.m1column(name="px_col0", elements=(px_knot0, px_psd0)),
        ))
        sd2_cols = self.multim1column(name="sd2_cols", columns=(
            self.m1column(name="x_col1", elements=(x_nsd1, x_knot1)),
            self.m1column(name="px_col1", elements=(px_knot1, px_psd1)),
        ))

        # out to the inverter, through both of its gate pads
        out_nknot = self.m1knot(name="out_nknot", net=out)
        out_pknot = self.m1knot(name="out_pknot", net=out)
        out_nrow = self.m1row(name="out_nrow", elements=(out_nknot, inv_npad))
        out_prow = self.m1row(name="out_prow", elements=(out_pknot, inv_ppad))
        out_col = self.m1column(name="out_col", elements=(out_nsd, out_nknot, out_pknot, out_psd))

        # pins
        a_pin = self.m1pin(name="a_pin", elements=(a_npad, a_ppad), bottom=x_knot1, top=px_knot1)
        c_pin = self.m1pin(name="c_pin", elements=(c_npad, c_ppad))
        b_pin = self.m1pin(name="b_pin", elements=b_pad, bottom=out_nknot, top=out_pknot)
        y_pin = self.m1pin(name="y_pin", elements=(y_nsd, y_psd))

        return self.constraints(
            activecolumns=(
                sd0, gate_xb, sd1, gate_xa, sd2, gate_c, sd3, gate_aba, sd4, gate_abb, sd5,
                gate_inv, sd6,
            ),
            polyrows=(
                self.multipolyrow(name="row0", rows=(c_nrow, inv_nrow)),
                a_nrow.multipolyrow,
                b_row.multipolyrow,
                a_prow.multipolyrow,
                self.multipolyrow(name="row4", rows=(c_prow, inv_prow)),
            ),
            m1rows=(
                self.multim1row(name="m1row_n", rows=(x_row, out_nrow)),
                self.multim1row(name="m1row_p", rows=(px_row, out_prow)),
            ),
            m1columns=(
                sd0_cols, a_pin.multim1column, sd2_cols, c_pin.multim1column,
                out_col.multim1column, b_pin.multim1column, y_pin.multim1column,
            ),
        )


class Dff(_fab._DFF):
    """Flexcell's master-slave flip-flop with every device at the canvas minimum."""

    def __init__(self, *, name, fab):
        super().__init__(name=name, fab=fab, drive=0)


class Tap(_fab._Tie):
    """Both ties under the rails and nothing else.

    Two sites wide: the contacts of a one-site tie come within 0.09 um of the
    edge, which breaks Act.b against a neighbour, and its Activ misses Act.d.
    """

    def __init__(self, *, name, fab, width=2):
        super().__init__(name=name, fab=fab, width=width)


# layout class and the map from flexcell's net names to the cell's pins
LAYOUTS = {
    "hvdff_x1": (Dff, {"i": "D", "clk": "CK", "q": "Q", "vdd": "VDD", "vss": "VSS"}),
    "hvmaj3_x1": (Maj3, {"a": "A", "b": "B", "c": "C", "y": "Y", "vdd": "VDD", "vss": "VSS"}),
    "hvtap": (Tap, {"vdd": "VDD", "vss": "VSS"}),
}


def draw(factory, name):
    cell_class, pins = LAYOUTS[name]
    return factory.new_cell(name=name, cell_class=cell_class), pins
