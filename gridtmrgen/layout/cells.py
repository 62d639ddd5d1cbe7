# Cell layouts on the flexcell canvas
from c4m.flexcell import activecolumnscell as _acc
from c4m.flexcell import factory as _fab


class Maj3(_acc.ActiveColumnsCell):
    """Mirror majority gate and output inverter.

    The diffusion runs x B vss A x C out A n1 B vss | out-inverter Y. B gates are
    joined in poly across the middle row; A and C have split gates so that the
    B row can pass between their NFET and PFET stubs.
    """

    def _diffusion(self, name, nnet, pnet, contact=True):
        nsd = self.signal_nsd(name=f"{name}_n", net=nnet, with_contact=contact)
        psd = self.signal_psd(name=f"{name}_p", net=pnet, with_contact=contact)
        return nsd, psd, self.activecolumn(name=name, connect=False, elements=(nsd, psd))

    def _rails(self, name):
        return self.activecolumn(name=name, connect=False, elements=(
            self.vss_sd(name=f"{name}_vss"), self.vdd_sd(name=f"{name}_vdd"),
        ))

    def _gate(self, name, net, joined, left=()):
        """One NFET over one PFET; joined gates share a poly column, split ones stop short of the middle."""
        nmos = self.nmos(name=f"{name}_nmos", net=net, w_size="min")
        pmos = self.pmos(name=f"{name}_pmos", net=net, w_size="min")
        knot = self.polyknot(name=f"{name}_knot", net=net) if joined else None
        elements = (nmos, knot, pmos) if joined else (nmos, pmos)
        return nmos, knot, pmos, self.activecolumn(name=name, connect=joined, elements=elements, left=left)

    def build_generator(self):
        return self._body()

    def _body(self, line=None):
        """The majority body; line is a delay line to the left whose ad net drives the B gates."""
        ckt = self.circuit

        # make the nets
        a = ckt.new_net(name="a", external=True)
        c = ckt.new_net(name="c", external=True)
        y = ckt.new_net(name="y", external=True)
        out = ckt.new_net(name="_out", external=False)
        x = ckt.new_net(name="_x", external=False)
        px = ckt.new_net(name="_px", external=False)
        n1 = ckt.new_net(name="_n1", external=False)
        p1 = ckt.new_net(name="_p1", external=False)
        if line is None:
            b = ckt.new_net(name="b", external=True)
            line_columns, line_rows, line_m1 = [], (None, None, None), ()
        else:
            b, b_start, line_columns, line_rows, line_m1 = line

        # place the diffusion and gate columns, left to right
        x_nsd0, px_psd0, sd0 = self._diffusion("sd0", x, px)
        _, xb_knot, _, gate_xb = self._gate("gate_xb", b, joined=True)
        sd1 = self._rails("sd1")
        xa_nmos, _, xa_pmos, gate_xa = self._gate("gate_xa", a, joined=False)
        x_nsd1, px_psd1, sd2 = self._diffusion("sd2", x, px)
        c_nmos, _, c_pmos, gate_c = self._gate("gate_c", c, joined=False)
        out_nsd, out_psd, sd3 = self._diffusion("sd3", out, out)
        aba_nmos, _, aba_pmos, gate_aba = self._gate("gate_aba", a, joined=False)
        _, _, sd4 = self._diffusion("sd4", n1, p1, contact=False)
        _, abb_knot, _, gate_abb = self._gate("gate_abb", b, joined=True)
        sd5 = self._rails("sd5")

        # add the poly pads
        a_npad = self.polypad(name="a_npad", net=a, left=gate_xb)
        a_ppad = self.polypad(name="a_ppad", net=a, left=gate_xb)
        c_npad = self.polypad(name="c_npad", net=c)
        c_ppad = self.polypad(name="c_ppad", net=c)
        if line is None:
            b_start = self.polypad(name="b_pad", net=b, left=gate_aba)
        inv_npad = self.polypad(name="inv_npad", net=out, left=gate_abb)
        inv_ppad = self.polypad(name="inv_ppad", net=out, left=gate_abb)

        inv_nmos, _, inv_pmos, gate_inv = self._gate("gate_inv", out, joined=False, left=(inv_npad, inv_ppad))
        y_nsd, y_psd, sd6 = self._diffusion("sd6", y, y)

        # run the poly rows, bottom to top
        in_nrow, in_prow, ai_row = line_rows
        c_nrow = self.polyrow(name="c_nrow", elements=(c_nmos, c_npad))
        inv_nrow = self.polyrow(name="inv_nrow", elements=(inv_npad, inv_nmos))
        a_nrow = self.polyrow(name="a_nrow", elements=(a_npad, xa_nmos, aba_nmos))
        if line is None:
            b_row = self.polyrow(name="b_row", elements=(xb_knot, b_start, abb_knot))
        else:
            b_row = self.polyrow(name="b_row", elements=(b_start, xb_knot, abb_knot))
        a_prow = self.polyrow(name="a_prow", elements=(a_ppad, xa_pmos, aba_pmos))
        c_prow = self.polyrow(name="c_prow", elements=(c_pmos, c_ppad))
        inv_prow = self.polyrow(name="inv_prow", elements=(inv_ppad, inv_pmos))

        # join x and px, one Metal1 row just inside each device row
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

        # take out to the inverter, through both of its gate pads
        out_nknot = self.m1knot(name="out_nknot", net=out)
        out_pknot = self.m1knot(name="out_pknot", net=out)
        out_nrow = self.m1row(name="out_nrow", elements=(out_nknot, inv_npad))
        out_prow = self.m1row(name="out_prow", elements=(out_pknot, inv_ppad))
        out_col = self.m1column(name="out_col", elements=(out_nsd, out_nknot, out_pknot, out_psd))

        # draw the pins
        a_pin = self.m1pin(name="a_pin", elements=(a_npad, a_ppad), bottom=x_knot1, top=px_knot1)
        c_pin = self.m1pin(name="c_pin", elements=(c_npad, c_ppad))
        y_pin = self.m1pin(name="y_pin", elements=(y_nsd, y_psd))
        m1columns = [*(column.multim1column for column in line_m1), sd0_cols, a_pin.multim1column,
                     sd2_cols, c_pin.multim1column, out_col.multim1column]
        if line is None:
            b_pin = self.m1pin(name="b_pin", elements=b_start, bottom=out_nknot, top=out_pknot)
            m1columns.append(b_pin.multim1column)
        m1columns.append(y_pin.multim1column)

        def rows(name, *members):
            members = [member for member in members if member is not None]
            return self.multipolyrow(name=name, rows=members)

        return self.constraints(
            activecolumns=(
                *line_columns,
                sd0, gate_xb, sd1, gate_xa, sd2, gate_c, sd3, gate_aba, sd4, gate_abb, sd5,
                gate_inv, sd6,
            ),
            polyrows=(
                rows("row0", in_nrow, c_nrow, inv_nrow),
                a_nrow.multipolyrow,
                rows("row2", ai_row, b_row),
                a_prow.multipolyrow,
                rows("row4", in_prow, c_prow, inv_prow),
            ),
            m1rows=(
                self.multim1row(name="m1row_n", rows=(x_row, out_nrow)),
                *(() if line is None else (self._ad_row.multim1row,)),
                self.multim1row(name="m1row_p", rows=(px_row, out_prow)),
            ),
            m1columns=m1columns,
        )


class GuardGate(Maj3):
    """Delay line into a C-element: A, an inverter to ai, one stacked inverter to ad, and the majority body.

    The diffusion runs ai A vss | stack of depth gates to ad | gap | x ad vss A x Y c A n1 ad vss | Y.
    The PFET row of the stack holds the series PFETs next to ad and spare PFETs,
    whose sources and drains sit on VDD, next to the rail column. The body is
    Maj3 with ad on the B gates, through the middle poly row from the ad column,
    and Y fed back to the C gate. The A pads of the line and of the body, and
    the C gate and Y, are joined above Metal1 after export.
    """

    def __init__(self, *, name, fab, nmos_depth, pmos_depth):
        self.nmos_depth = nmos_depth
        self.pmos_depth = pmos_depth
        super().__init__(name=name, fab=fab)

    def _line(self):
        ckt = self.circuit
        a = ckt.new_net(name="i", external=True)
        ai = ckt.new_net(name="_ai", external=False)
        ad = ckt.new_net(name="_ad", external=False)

        # split the input inverter's gates so that the ai row can pass
        ai_nsd = self.signal_nsd(name="ai_nsd", net=ai, with_contact=True)
        ai_psd = self.signal_psd(name="ai_psd", net=ai, with_contact=True)
        ai_pad = self.polypad(name="ai_pad", net=ai)
        ai_sd = self.activecolumn(name="ai_sd", connect=False, elements=(ai_nsd, ai_psd))
        ai_col = self.m1column(name="ai_col", elements=(ai_nsd, ai_pad, ai_psd))
        in_nmos = self.nmos(name="in_nmos", net=a, w_size="min")
        in_pmos = self.pmos(name="in_pmos", net=a, w_size="min")
        in_npad = self.polypad(name="in_npad", net=a)
        in_ppad = self.polypad(name="in_ppad", net=a)
        in_gate = self.activecolumn(name="in_gate", connect=False, elements=(in_nmos, in_pmos))
        in_nrow = self.polyrow(name="in_nrow", elements=(in_nmos, in_npad))
        in_prow = self.polyrow(name="in_prow", elements=(in_pmos, in_ppad))
        in_pin = self.m1pin(name="in_pin", elements=(in_npad, in_ppad))
        rail = self.activecolumn(name="line_rail", connect=False, elements=(
            self.vss_sd(name="line_vss"), self.vdd_sd(name="line_vdd"),
        ))

        # stack the inverter, spare PFETs on VDD first, then the series PFETs
        columns = [ai_sd, in_gate, rail]
        knots = []
        depth = self.nmos_depth
        spare = depth - self.pmos_depth
        for k in range(depth):
            nmos = self.nmos(name=f"line_nmos{k}", net=ai, w_size="min")
            knot = self.polyknot(name=f"line_knot{k}", net=ai)
            pmos = self.pmos(name=f"line_pmos{k}", net=ai, w_size="min")
            left = (in_npad, in_ppad) if k == 0 else ()
            columns.append(self.activecolumn(name=f"line_gate{k}", connect=True, elements=(nmos, knot, pmos), left=left))
            knots.append(knot)
            if k == depth - 1:
                break
            nsd = self.signal_nsd(name=f"line_nsd{k}", net=ckt.new_net(name=f"_dn{k}", external=False), with_contact=False)
            if k < spare:
                psd = self.vdd_sd(name=f"line_cap_vdd{k}")
            else:
                psd = self.signal_psd(name=f"line_psd{k}", net=ckt.new_net(name=f"_dp{k}", external=False), with_contact=False)
            columns.append(self.activecolumn(name=f"line_sd{k}", connect=False, elements=(nsd, psd)))
        ai_row = self.polyrow(name="ai_row", elements=(ai_pad, *knots))

        # draw ad, with the pad that starts the body's B row
        # The pad sits right of the ad column, since a pad between two gates
        # breaks Gat.b against the last gate of the stack.
        ad_nsd = self.signal_nsd(name="ad_nsd", net=ad, with_contact=True)
        ad_psd = self.signal_psd(name="ad_psd", net=ad, with_contact=True)
        ad_sd = self.activecolumn(name="ad_sd", connect=False, elements=(ad_nsd, ad_psd))
        ad_knot = self.m1knot(name="ad_knot", net=ad)
        ad_pad = self.polypad(name="ad_pad", net=ad, left=ad_sd)
        columns.append(ad_sd)
        ad_col = self.m1column(name="ad_col", elements=(ad_nsd, ad_knot, ad_psd))
        self._ad_row = self.m1row(name="ad_row", elements=(ad_knot, ad_pad))
        columns.append(self.activecolumn(name="line_gap", connect=False, elements=()))
        return ad, ad_pad, columns, (in_nrow, in_prow, ai_row), (ai_col, in_pin, ad_col)

    def build_generator(self):
        return self._body(self._line())


class OffsetLine(_acc.ActiveColumnsCell):
    """Two stacked inverters in series, the sampling offset of a temporal TMR copy.

    The diffusion runs s | first stack, split gates on i | rails | second stack,
    joined gates on s | y. Each stack column holds one NFET and one PFET gate.
    Where a stack is deeper on one side, the spare gates of the other side sit
    next to the rails with both ends on the rail, as MOS capacitors on the
    stage's input. The middle poly row carries s over the first stack's split
    gates to the second stack.
    """

    def __init__(self, *, name, fab, stages):
        self.stages = stages
        super().__init__(name=name, fab=fab)

    def _sd(self, name, stage, k, nmos_depth, pmos_depth, depth):
        """The diffusion between gate k and gate k + 1, counted from the rails."""
        ckt = self.circuit
        if k < depth - nmos_depth:
            nsd = self.vss_sd(name=f"{name}_vss{k}")
        else:
            nsd = self.signal_nsd(name=f"{name}_nsd{k}", net=ckt.new_net(name=f"_n{stage}_{k}", external=False),
                                  with_contact=False)
        if k < depth - pmos_depth:
            psd = self.vdd_sd(name=f"{name}_vdd{k}")
        else:
            psd = self.signal_psd(name=f"{name}_psd{k}", net=ckt.new_net(name=f"_p{stage}_{k}", external=False),
                                  with_contact=False)
        return self.activecolumn(name=f"{name}_sd{k}", connect=False, elements=(nsd, psd))

    def build_generator(self):
        ckt = self.circuit
        i = ckt.new_net(name="i", external=True)
        s = ckt.new_net(name="_s", external=False)
        y = ckt.new_net(name="y", external=True)
        (first_n, first_p, first_columns), (second_n, second_p, second_columns) = self.stages

        # draw s, with the pad that starts the middle row
        s_nsd = self.signal_nsd(name="s_nsd", net=s, with_contact=True)
        s_psd = self.signal_psd(name="s_psd", net=s, with_contact=True)
        s_pad = self.polypad(name="s_pad", net=s)
        columns = [self.activecolumn(name="s_sd", connect=False, elements=(s_nsd, s_psd))]
        s_col = self.m1column(name="s_col", elements=(s_nsd, s_pad, s_psd))

        # stack the first stage, split gates from s towards the rails
        depth = first_columns
        first_nmos, first_pmos = [], []
        for k in reversed(range(depth)):
            nmos = self.nmos(name=f"first_nmos{k}", net=i, w_size="min")
            pmos = self.pmos(name=f"first_pmos{k}", net=i, w_size="min")
            columns.append(self.activecolumn(name=f"first_gate{k}", connect=False, elements=(nmos, pmos)))
            first_nmos.append(nmos)
            first_pmos.append(pmos)
            if k:
                columns.append(self._sd("first", 0, k - 1, first_n, first_p, depth))
        i_npad = self.polypad(name="i_npad", net=i)
        i_ppad = self.polypad(name="i_ppad", net=i)
        i_nrow = self.polyrow(name="i_nrow", elements=(*first_nmos, i_npad))
        i_prow = self.polyrow(name="i_prow", elements=(*first_pmos, i_ppad))
        i_pin = self.m1pin(name="i_pin", elements=(i_npad, i_ppad))
        columns.append(self.activecolumn(name="rails", connect=False, elements=(
            self.vss_sd(name="line_vss"), self.vdd_sd(name="line_vdd"),
        )))

        # stack the second stage, joined gates from the rails towards y
        depth = second_columns
        knots = []
        for k in range(depth):
            nmos = self.nmos(name=f"second_nmos{k}", net=s, w_size="min")
            knot = self.polyknot(name=f"second_knot{k}", net=s)
            pmos = self.pmos(name=f"second_pmos{k}", net=s, w_size="min")
            left = (i_npad, i_ppad) if k == 0 else ()
            columns.append(self.activecolumn(name=f"second_gate{k}", connect=True, elements=(nmos, knot, pmos),
                                             left=left))
            knots.append(knot)
            if k < depth - 1:
                columns.append(self._sd("second", 1, k, second_n, second_p, depth))
        s_row = self.polyrow(name="s_row", elements=(s_pad, *knots))
        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        columns.append(self.activecolumn(name="y_sd", connect=False, elements=(y_nsd, y_psd)))
        y_pin = self.m1pin(name="y_pin", elements=(y_nsd, y_psd))

        return self.constraints(
            activecolumns=columns,
            polyrows=(i_nrow.multipolyrow, s_row.multipolyrow, i_prow.multipolyrow),
            m1rows=(),
            m1columns=(s_col.multim1column, i_pin.multim1column, y_pin.multim1column),
        )


class Dff(_fab._DFF):
    """Flexcell's master-slave flip-flop with every device at the canvas minimum.

    _DFF is private to c4m-flexcell, so this holds only at the pinned 0.4.7.
    """

    def __init__(self, *, name, fab):
        super().__init__(name=name, fab=fab, drive=0)


class Tap(_fab._Tie):
    """Both ties under the rails and nothing else.

    Two sites wide: the contacts of a one-site tie come within 0.09 um of the
    edge, which breaks Act.b against a neighbour, and its Activ misses Act.d.
    _Tie is private to c4m-flexcell, so this holds only at the pinned 0.4.7.
    """

    def __init__(self, *, name, fab, width=2):
        super().__init__(name=name, fab=fab, width=width)


class MinimumWidth:
    """Every device at the canvas minimum, whatever width flexcell's drive asks for."""

    def nmos(self, *, name, net, w_size):
        return super().nmos(name=name, net=net, w_size="min")

    def pmos(self, *, name, net, w_size):
        return super().pmos(name=name, net=net, w_size="min")


class Inv(MinimumWidth, _fab._Inv):
    """Flexcell's inverter, one finger a drive step.

    _Inv is private to c4m-flexcell, so this holds only at the pinned 0.4.7.
    """

    def __init__(self, *, name, fab, fingers):
        super().__init__(name=name, fab=fab, drive=fingers)


class Buf(MinimumWidth, _fab._Buf):
    """Flexcell's buffer, one finger into the given fingers.

    _Buf is private to c4m-flexcell, so this holds only at the pinned 0.4.7.
    """

    def __init__(self, *, name, fab, fingers):
        super().__init__(name=name, fab=fab, drive_first=0, drive_second=fingers)


class Tie(_acc.ActiveColumnsCell):
    """Constant output from a diode-connected device that holds the gate of the other.

    The diffusion runs y-side | gates on the inner net | rails. For a high tie the
    NFET is the diode, holding n low, and the PFET drives Y; a low tie swaps them.
    """

    def __init__(self, *, name, fab, high):
        self.high = high
        super().__init__(name=name, fab=fab)

    def build_generator(self):
        ckt = self.circuit
        y = ckt.new_net(name="y", external=True)
        inner = ckt.new_net(name="_n", external=False)

        # put the output and the inner net on the outer diffusion
        if self.high:
            inner_sd = self.signal_nsd(name="n_nsd", net=inner, with_contact=True)
            y_sd = self.signal_psd(name="y_psd", net=y, with_contact=True)
            elements = (inner_sd, y_sd)
        else:
            y_sd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
            inner_sd = self.signal_psd(name="n_psd", net=inner, with_contact=True)
            elements = (y_sd, inner_sd)
        outer = self.activecolumn(name="outer_sd", connect=False, elements=elements)

        # gate both devices from the inner net
        nmos = self.nmos(name="nmos", net=inner, w_size="min")
        knot = self.polyknot(name="knot", net=inner)
        pmos = self.pmos(name="pmos", net=inner, w_size="min")
        gate = self.activecolumn(name="gate", connect=True, elements=(nmos, knot, pmos))
        rails = self.activecolumn(name="rails", connect=False, elements=(
            self.vss_sd(name="vss_sd"), self.vdd_sd(name="vdd_sd"),
        ))

        # join the inner diffusion to a pad left of the gates, as the diode
        pad = self.polypad(name="n_pad", net=inner)
        row = self.polyrow(name="n_row", elements=(pad, knot))
        if self.high:
            inner_col = self.m1column(name="n_col", elements=(inner_sd, pad))
            y_pin = self.m1pin(name="y_pin", elements=y_sd, bottom=pad)
        else:
            inner_col = self.m1column(name="n_col", elements=(pad, inner_sd))
            y_pin = self.m1pin(name="y_pin", elements=y_sd, top=pad)
        return self.constraints(
            activecolumns=(outer, gate, rails),
            polyrows=row.multipolyrow,
            m1rows=(),
            m1columns=self.multim1column(name="outer_cols", columns=(inner_col, y_pin)),
        )


class Fill(_fab._Fill):
    """Rails, wells, implants and ThickGateOx of the row, and nothing else.

    _Fill is private to c4m-flexcell, so this holds only at the pinned 0.4.7.
    """


CLASSES = {cell_class.__name__: cell_class for cell_class in (Dff, Maj3, Tap, GuardGate, Inv, Buf, Tie, Fill)}


def draw(factory, entry, params=None):
    """Layout of a drawn cell of the table, and the map from flexcell's net names to its pins."""
    cell = factory.new_cell(name=entry.name, cell_class=CLASSES[entry.layout], **entry.resolved(params or {}))
    return cell, entry.nets
