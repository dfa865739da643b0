from c4m.flexcell import activecolumnscell as columns


class ClockedInverter(columns.ActiveColumnsCell):
    """C2MOS inverter: nq follows !i while ck is high and ckn low, else floats.

    The data transistors sit next to the rails and the clocked pair next to
    the output, so a disabled stage shows nq only the clocked drains.
    """

    def __init__(self, *, name, fab, w_size="min"):
        self._w_size = w_size
        super().__init__(name=name, fab=fab)

    def build_generator(self):
        circuit = self.circuit
        data = circuit.new_net(name="i", external=True)
        clock = circuit.new_net(name="ck", external=True)
        clock_n = circuit.new_net(name="ckn", external=True)
        output = circuit.new_net(name="nq", external=True)
        n_middle = circuit.new_net(name="_nmid", external=False)
        p_middle = circuit.new_net(name="_pmid", external=False)

        # data pair
        data_pad = self.polypad(name="i_pad", net=data)
        data_nmos = self.nmos(name="i_nmos", net=data, w_size=self._w_size)
        data_pmos = self.pmos(name="i_pmos", net=data, w_size=self._w_size)
        data_knot = self.polyknot(name="i_knot", net=data)
        rails = self.activecolumn(name="rail_sd", connect=False, elements=(
            self.vss_sd(name="vss_sd"), self.vdd_sd(name="vdd_sd")))
        data_column = self.activecolumn(name="i_column", connect=True,
                                        elements=(data_nmos, data_knot, data_pmos))
        middle = self.activecolumn(name="middle_sd", connect=False, elements=(
            self.signal_nsd(name="nmid_sd", net=n_middle, with_contact=False),
            self.signal_psd(name="pmid_sd", net=p_middle, with_contact=False)))

        # clocked pair, split gates
        clock_nmos = self.nmos(name="ck_nmos", net=clock, w_size=self._w_size)
        clock_pmos = self.pmos(name="ckn_pmos", net=clock_n, w_size=self._w_size)
        clock_pad = self.polypad(name="ck_pad", net=clock, left=(data_column, data_pad))
        clock_n_pad = self.polypad(name="ckn_pad", net=clock_n, left=(data_column, data_pad))
        clock_column = self.activecolumn(name="ck_column", connect=False,
                                         elements=(clock_nmos, clock_pmos), left=(clock_pad, clock_n_pad))
        output_nsd = self.signal_nsd(name="nq_nsd", net=output, with_contact=True)
        output_psd = self.signal_psd(name="nq_psd", net=output, with_contact=True)
        drains = self.activecolumn(name="nq_sd", connect=False, elements=(output_nsd, output_psd))

        # pins
        # The clock pins stop short of the far band, so the two clock phases,
        # which swing against each other, run side by side over less height.
        data_pin = self.m1pin(name="i_pin", elements=data_pad)
        clock_pin = self.m1pin(name="ck_pin", elements=clock_pad, left=data_pin, top=output_psd)
        clock_n_pin = self.m1pin(name="ckn_pin", elements=clock_n_pad, left=clock_pin, bottom=output_nsd)
        output_pin = self.m1pin(name="nq_pin", elements=(output_nsd, output_psd), left=clock_n_pin)

        return self.constraints(
            activecolumns=(rails, data_column, middle, clock_column, drains),
            polyrows=(
                self.multipolyrow(name="i_rows", rows=self.polyrow(name="i_row", elements=(data_pad, data_knot))),
                self.multipolyrow(name="ck_rows", rows=self.polyrow(name="ck_row", elements=(clock_pad, clock_nmos))),
                self.multipolyrow(name="ckn_rows", rows=self.polyrow(name="ckn_row", elements=(clock_n_pad, clock_pmos))),
            ),
            m1rows=(),
            m1columns=(data_pin.multim1column, clock_pin.multim1column,
                       clock_n_pin.multim1column, output_pin.multim1column),
        )
