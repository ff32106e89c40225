# encoding: utf-8
# ---------------------------------------------------------------------------
# bias_ref.rb: beta-multiplier current reference on the row template
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "../../layout/template"
require_relative "../../layout/rows"

module Perivolt
  module BiasRef

    K = Perivolt::Kit
    T = Perivolt::Template

    include Perivolt::Rows
    extend Perivolt::Rows

    SITES = 225

    # --- devices (um) -------------------------------------------------------

    PMOS_FINGER   = 1.00
    MIRROR_LENGTH = 3.5    # M1, M2, M5 and their dummies
    PAIR_LENGTH   = 2.0    # MP1, MP2
    START_LENGTH  = 1.0    # MS2, MS3
    PULL_LENGTH   = 4.0    # MS1
    PULL_WIDTH    = 0.30
    M2_FINGERS    = 32
    M2_LOWER      = 6      # beside M1, the rest fill the upper band

    # Two fingers a unit, common centroid for M1 and M5
    MIRROR_UNITS = %w[M1 M5 M5 M1 M1 M5 M5 M1].freeze
    PAIR_UNITS   = (%w[MP1 MP2 MP2 MP1] * 5).freeze

    # --- rows (um) ----------------------------------------------------------

    ARRAY_LEFT = 1.70     # lower band, its tabs then clear of the PG tabs
    UPPER_LEFT = 4.75     # upper band, its dummy 0.36 inside the left side
    PAIR_LEFT  = 1.19     # MP1 and MP2, their PG tabs clear of the NMOS tabs
    PAIR_Y     = 2.30
    PULL_Y     = 3.00     # above the X and PG wiring

    # PMOS gate straps run in poly so that Metal1 can cross them
    PMOS_STRAP = [1.99, 2.12].freeze
    PMOS_CUT   = [1.96, T.snap(1.96 + CONTACT)].freeze
    PMOS_TAB   = [T.snap(PMOS_CUT[0] - TAB_ENCLOSE), T.snap(PMOS_CUT[1] + TAB_ENCLOSE)].freeze
    PULL_CUT   = [2.66, T.snap(2.66 + CONTACT)].freeze
    X_TRACK    = [2.30, 2.46].freeze
    TAB_APART  = 0.16     # NMOS and PMOS tabs 0.09 apart in y
    TAB_GROUP  = 0.60     # PG cuts closer than this share one tab (Gat.b)

    # --- rsil strips (um) ---------------------------------------------------

    STRIP_WIDTH  = 0.50
    HEAD_NEAR    = 0.07   # PCell head Metal1 past the body end
    HEAD_FAR     = 0.33
    HEAD_INSET   = 0.02
    HEAD_POLY    = 0.35   # PCell head GatPoly past the body end
    EXTB_PAST    = 0.53
    PSD_PAST     = K.rule("pSD_c")   # PCell pSD past the PMOS Activ ends
    STRIP_SIDE   = 0.18   # PCell EXTBlock past the strip side
    EXTB_PSD     = K.rule("EXTB_c")
    EXTB_SPACE   = K.rule("EXTB_b")

    # Cut the inner strip into the kit deck's nBuLay band (NWell less
    # 1.495 um, grown 0.495 um: y = 2.74 to 4.82, 0.76 um in from the
    # sides) from its edge and stop it at least 1.05 um short of its ends,
    # because RES removes nBuLay and a strip inside the band leaves NBL.a
    # and NBL.b slivers. The outer strip lies wholly outside the band.
    NBL_INSET    = 0.76
    NBL_TOOTH    = 1.05

    # XR1 and XR2 of the schematic, in chain order, turning at the left end.
    # The outer strip starts past the upper dummy's gate tab and runs on
    # over the rppd group at the right end, its EXTBlock EXTB.b clear of
    # the group's.
    STRIPS = [
      # bottom  start  length
      [5.15,    1.53,  103.80],
      [4.36,    1.81,  99.50],
    ].freeze
    TURN_WIDTH   = 0.24
    S_RUN        = [4.70, 4.90].freeze   # Metal1 from the outer head to XR4

    # --- rppd across the VDD rail (um) --------------------------------------

    # XR3 ends the chain, R2 above the rail and VSS below, and XR4 and XR5
    # take S and PG across, side by side past the inner strip. Each body
    # lies along y under the rail, in one gap of the VDD tap. The PCell
    # draws no RES, so nBuLay keeps its shape over the bodies. Keep the
    # EXTBlock of the group apart from the strips', because the kit deck
    # takes every contact under an EXTBlock that covers an rppd for an
    # rppd contact (Rppd.c).
    RPPD_SIDE    = 0.20   # PCell EXTBlock and SalBlock past the body side
    RPPD_PAST    = 0.61   # PCell pSD and EXTBlock past the body end
    RPPD_NEAR    = 0.13   # PCell head Metal1 past the body end
    RPPD_FAR     = 0.43
    RPPD_INSET   = 0.02
    SAL_CLEAR    = K.rule("Sal_d")   # SalBlock to the tap's Activ and to poly
    METAL1_RAIL  = K.rule("M1_b")    # head Metal1 to the rail, heads under M1.e's 1 um run

    # End every body so that its upper head lies METAL1_RAIL above the
    # rail's Metal1, and each link's lower head as far below it
    BODY_TOP     = T.snap(T::VDD_RAIL_Y + T::RAIL_WIDTH / 2.0 + METAL1_RAIL - RPPD_NEAR)
    RPPD_WIDTH   = 1.00
    RPPD_LENGTH  = 0.90
    LINK_WIDTH   = 1.00
    LINK_LENGTH  = T.snap(BODY_TOP - (T::VDD_RAIL_Y - T::RAIL_WIDTH / 2.0 - METAL1_RAIL + RPPD_NEAR))
    LINK_APART   = 0.30   # pSD, EXTBlock and SalBlock of the links overlap
    CHAIN_APART  = T.snap(K.rule("Sal_b") + 2 * RPPD_SIDE)   # XR3 reaches lower than XR4
    LINK_VIA     = 0.63   # Via1 on each link head, from the rail centre
    VSS_RISER    = 0.36

    # --- wiring (um) --------------------------------------------------------

    IOUT_TRACK   = 7
    S_LOWER_Y    = 1.25
    S_UPPER_Y    = 6.31
    PG_UPPER_Y   = 6.72
    M2_GATE      = 3      # lower M2 gate that holds its VBN strap
    PAD_LENGTH   = 0.50   # Metal2 area (M2.d) on a lone Via1 and Via2
    PAD_WIDE     = 0.44   # Metal1 area (M1.d) on a lone contact and Via1
    METAL2_SPACE = K.rule("Mn_b")
    METAL1_SPACE = K.rule("M1_b")
    START_CLEAR  = 0.60   # MS2 Activ past the pair's Activ

    # --- lower band: dummies, M1 and M5, M2, MS3, MS2 -----------------------

    def self.draw_lower_band(d)
      layout = d.layout
      fingers = 2 * MIRROR_UNITS.size + 2
      array = columns(ARRAY_LEFT, MIRROR_LENGTH, fingers)
      array_gates = gates(ARRAY_LEFT, MIRROR_LENGTH, fingers)
      band = T::NMOS_GATE_NEAR
      top = T::NMOS_BAND_FAR
      reach = VIA / 2.0 + VIA_CAP
      tabs = []

      # dummies at both ends, every terminal on VSS
      dummy = K.nmos(layout, NMOS_FINGER, MIRROR_LENGTH, 1)
      unit  = K.nmos(layout, 2 * NMOS_FINGER, MIRROR_LENGTH, 2)
      step  = pitch(MIRROR_LENGTH)
      d.place(dummy, ARRAY_LEFT, band)
      MIRROR_UNITS.each_index { |u| d.place(unit, ARRAY_LEFT + (1 + 2 * u) * step, band) }
      d.place(dummy, ARRAY_LEFT + (fingers - 1) * step, band)

      drains = Hash.new { |hash, key| hash[key] = [] }
      MIRROR_UNITS.each_with_index { |name, u| drains[name] << array[2 + 2 * u] }
      sources = array.each_index.reject { |i| i.between?(2, fingers - 2) && i.even? }.map { |i| array[i] }
      [[array_gates.first, array.first], [array_gates.last, array.last]].each do |gate, outer|
        tie_gate(d, centre(gate), outer, NMOS_TAB, NMOS_CUT, top)
        tabs << centre(gate)
      end

      # dummy columns out to the band edge
      activ_tab(d, array[0], T::NMOS_BAND_NEAR, band, open_left: true)
      activ_tab(d, array[1], T::NMOS_BAND_NEAR, band)
      activ_tab(d, array[-2], T::NMOS_BAND_NEAR, band)
      activ_tab(d, array[-1], T::NMOS_BAND_NEAR, band, open_right: true)

      # M2 share beside M1, its end columns PG
      m2_left = K.snap(ARRAY_LEFT + span(MIRROR_LENGTH, fingers) + ACTIV_GAP)
      d.place(K.nmos(layout, M2_LOWER * NMOS_FINGER, MIRROR_LENGTH, M2_LOWER), m2_left, band)
      m2 = columns(m2_left, MIRROR_LENGTH, M2_LOWER)
      m2_gates = gates(m2_left, MIRROR_LENGTH, M2_LOWER)
      pg = m2.each_index.select(&:even?).map { |i| m2[i] }
      s  = m2.each_index.select(&:odd?).map { |i| m2[i] }

      # MS3 shares the last PG column; MS2 sits past the PMOS pair, so that
      # X rises to MS1 clear of the pair's Metal1
      ms3_left = K.snap(m2.last - COLUMN / 2.0)
      d.place(K.nmos(layout, NMOS_FINGER, START_LENGTH, 1), ms3_left, band)
      ms3 = columns(ms3_left, START_LENGTH, 1)
      ms3_gate = gates(ms3_left, START_LENGTH, 1).first
      pair_right = K.snap(PAIR_LEFT + span(PAIR_LENGTH, 2 * PAIR_UNITS.size))
      ms2_left = K.snap([ms3.last + COLUMN / 2.0 + ACTIV_GAP, pair_right + START_CLEAR].max)
      d.place(K.nmos(layout, NMOS_FINGER, START_LENGTH, 1), ms2_left, band)
      ms2 = columns(ms2_left, START_LENGTH, 1)
      ms2_gate = gates(ms2_left, START_LENGTH, 1).first
      right = K.snap(ms2.last + COLUMN / 2.0)

      # VSS columns to the rail
      (sources + [ms2.last]).each { |x| d.column_metal(x, T::RAIL_WIDTH / 2.0, band) }

      # VBN straps over M1 and M5 and over M2, held by the M1 drains
      d.box(:gatpoly, array_gates[1][0], NMOS_STRAP[0], array_gates[-2][1], NMOS_STRAP[1])
      d.box(:gatpoly, m2_gates.first[0], NMOS_STRAP[0], m2_gates.last[1], NMOS_STRAP[1])
      drains["M1"].each do |x|
        d.box(:gatpoly, x - COLUMN / 2.0 - GATE_GAP, NMOS_TAB[0], x + COLUMN / 2.0 + GATE_GAP, NMOS_TAB[1])
        d.column_metal(x, top, NMOS_CUT[1])
        d.contact(x, *NMOS_CUT)
        tabs << x
      end

      # IOUT bus and pin on a P signal track
      iout_y = T.track_y(IOUT_TRACK)
      drains["M5"].each { |x| d.via1(x, iout_y, vertical: false) }
      iout = [K.snap(drains["M5"].min - reach), K.snap(drains["M5"].max + reach)]
      d.horizontal_wire(iout[0], iout[1], iout_y)
      pin = [iout[0], K.snap(iout[0] + PIN_LENGTH)]
      d.box(:metal2_pin, pin[0], iout_y - WIRE / 2.0, pin[1], iout_y + WIRE / 2.0)
      d.text(:metal2_text, "IOUT", (pin[0] + pin[1]) / 2.0, iout_y)

      # VBN from the first M1 drain to the rail
      vbn_x = drains["M1"].first
      hold(d, vbn_x)
      d.via2(vbn_x, T::VBN_Y)
      d.vertical_wire(vbn_x, STUB_Y, T::VBN_Y)

      # the M2 strap from the rail through a tab in one of its gates
      x = centre(m2_gates[M2_GATE])
      d.box(:gatpoly, x - COLUMN / 2.0, NMOS_TAB[0], x + COLUMN / 2.0, NMOS_TAB[1])
      d.contact(x, *NMOS_CUT, across: false)
      hold(d, x)
      d.via2(x, T::VBN_Y)
      d.vertical_wire(x, STUB_Y, T::VBN_Y)
      d.box(:metal2, x - WIRE / 2.0, T::VBN_Y - PAD_LENGTH / 2.0,
            x + WIRE / 2.0, T::VBN_Y + PAD_LENGTH / 2.0)
      tabs << x
      stubs = [x]

      # S bus over the lower M2 share, on to the S link
      s.each { |x| d.via1(x, S_LOWER_Y, vertical: false) }
      d.horizontal_wire(s.min - reach, s.max + reach, S_LOWER_Y)

      # MS3: source VBN through a tab clear of its gate and a poly link to
      # the MS2 gate, which takes VBN from the rail past the pair
      vbn = ms3.last
      tab_left = K.snap(ms3_gate[1] + POLY_SPACE)
      d.box(:gatpoly, tab_left, NMOS_TAB[0], tab_left + COLUMN, NMOS_TAB[1])
      d.box(:gatpoly, tab_left + COLUMN, NMOS_STRAP[0], ms2_gate[1], NMOS_STRAP[1])
      cut = K.snap(tab_left + TAB_ENCLOSE + CONTACT / 2.0)
      d.column_metal(vbn, top, NMOS_CUT[1] + CONTACT_CAP)
      d.contact(cut, *NMOS_CUT, across: false)
      x = centre(ms2_gate)
      d.box(:gatpoly, x - COLUMN / 2.0, NMOS_TAB[0], x + COLUMN / 2.0, NMOS_TAB[1])
      d.contact(x, *NMOS_CUT, across: false)
      hold(d, x)
      d.via2(x, T::VBN_Y)
      d.vertical_wire(x, STUB_Y, T::VBN_Y)
      tabs += [cut, x]
      stubs << x

      # MS3 gate to the MS2 drain in Metal2 under the pair
      ms3_tab = centre(ms3_gate)
      d.box(:gatpoly, ms3_tab - COLUMN / 2.0, NMOS_TAB[0], ms3_tab + COLUMN / 2.0, NMOS_TAB[1])
      d.contact(ms3_tab, *NMOS_CUT, across: false)
      hold(d, ms3_tab)
      d.horizontal_wire(ms3_tab, ms2.first, STUB_Y)
      d.via1(ms2.first, STUB_Y)
      tabs << ms3_tab

      {
        pg_risers: pg, ms2_drain: ms2.first, s_right: s.max,
        right: right, tabs: tabs, stubs: stubs,
      }
    end

    # --- NWell, lower half: MP1 and MP2, MS1, PG strap ----------------------

    def self.draw_pair(d, lower, links)
      layout = d.layout
      fingers = 2 * PAIR_UNITS.size
      cols = columns(PAIR_LEFT, PAIR_LENGTH, fingers)
      pair_gates = gates(PAIR_LEFT, PAIR_LENGTH, fingers)
      top = K.snap(PAIR_Y + PMOS_FINGER)
      unit = K.pmos(layout, 2 * PMOS_FINGER, PAIR_LENGTH, 2)
      step = pitch(PAIR_LENGTH)
      PAIR_UNITS.each_index { |u| d.place(unit, PAIR_LEFT + 2 * u * step, PAIR_Y) }

      drains = Hash.new { |hash, key| hash[key] = [] }
      PAIR_UNITS.each_with_index { |name, u| drains[name] << cols[1 + 2 * u] }
      rail_bottom = T::VDD_RAIL_Y - T::RAIL_WIDTH / 2.0
      cols.each_index.select(&:even?).each { |i| d.column_metal(cols[i], top, rail_bottom) }

      # MP1 drains straight onto the VBN rail
      drains["MP1"].each do |x|
        d.via1(x, T::VBN_Y)
        d.via2(x, T::VBN_Y)
        d.box(:metal2, x - reach_pad, T::VBN_Y - PAD_LENGTH / 2.0,
              x + reach_pad, T::VBN_Y + PAD_LENGTH / 2.0)
      end
      lower[:stubs].each do |x|
        near = drains["MP1"].map { |pad| (pad - x).abs }.min
        next if near >= reach_pad + WIRE / 2.0 + METAL2_SPACE
        raise "Metal2 wire at #{x} um runs #{near} um from an MP1 drain pad"
      end

      # MS1 beside the pair, raised above the X and PG wiring
      pull_left = K.snap(cols.last + COLUMN / 2.0 + ACTIV_GAP)
      d.place(K.pmos(layout, PULL_WIDTH, PULL_LENGTH, 1), pull_left, PULL_Y)
      pull = columns(pull_left, PULL_LENGTH, 1)
      pull_gate = gates(pull_left, PULL_LENGTH, 1).first
      pull_top = K.snap(PULL_Y + PULL_WIDTH)
      d.column_metal(pull.last, pull_top, rail_bottom)
      implant_right = T.snap(pull.last + COLUMN / 2.0 + PSD_PAST)
      unless T.implant_clear?(T.snap(PAIR_LEFT - PSD_PAST), implant_right, T.width_for_sites(SITES))
        raise "pSD of MP1, MP2 or MS1 closer than #{T::IMPLANT_INSIDE} um to a cell side"
      end
      apart = T.snap(links[:left] - implant_right)
      raise "MS1 pSD #{apart} um from the rppd group's EXTBlock, under #{EXTB_PSD} um" if apart < EXTB_PSD

      # PG strap under the pair, out to the PG link. Widen it past the pair
      # up to Gat.b under MS1's tab, because the upper share's current runs
      # in it and the extraction gives GatPoly no resistance.
      pg_x = links[:pg_x]
      d.box(:gatpoly, pair_gates.first[0], PMOS_STRAP[0], pg_x + COLUMN / 2.0, PMOS_STRAP[1])
      d.box(:gatpoly, K.snap(cols.last + COLUMN / 2.0 + POLY_ACTIV), PMOS_STRAP[0],
            pg_x + COLUMN / 2.0, K.snap(PULL_CUT[0] - TAB_ENCLOSE - POLY_SPACE))

      # PG cuts: MP2 drains from above, M2 and MS3 drains from below
      cuts = drains["MP2"].map { |x| [x, :above] } + lower[:pg_risers].map { |x| [x, :below] }
      cuts = (cuts << [pg_x, :link]).sort_by(&:first)
      groups = []
      cuts.each do |x, kind|
        if groups.any? && x - groups.last.last.first < TAB_GROUP
          groups.last << [x, kind]
        else
          groups << [[x, kind]]
        end
      end
      groups.each do |group|
        anchor = group.find { |_, kind| kind == :above } || group.first
        x = anchor.first
        left, right = K.snap(x - COLUMN / 2.0), K.snap(x + COLUMN / 2.0)
        pair_gates.each do |g0, g1|
          right = g0 if g0 > right && g0 - right < POLY_SPACE
          left  = g1 if g1 < left && left - g1 < POLY_SPACE
        end
        lower[:tabs].each do |t|
          apart = [left - (t + COLUMN / 2.0), (t - COLUMN / 2.0) - right].max
          raise "PG tab at #{x} um is #{apart} um from an NMOS tab" if apart < TAB_APART
        end
        d.box(:gatpoly, left, PMOS_TAB[0], right, PMOS_TAB[1])
        d.contact(x, *PMOS_CUT)
        xs = group.map(&:first)
        half = CONTACT / 2.0 + CONTACT_CAP
        d.box(:metal1, xs.min - half, PMOS_CUT[0], xs.max + half, PMOS_CUT[1])
        group.each do |gx, kind|
          case kind
          when :above then d.column_metal(gx, PMOS_CUT[1], PAIR_Y)
          when :below then d.column_metal(gx, T::NMOS_BAND_FAR, PMOS_CUT[0])
          when :link
            d.column_metal(gx, PMOS_CUT[1], links[:head_below])
            d.text(:metal1_text, "PG", gx, K.snap((PMOS_CUT[1] + links[:head_below]) / 2.0))
          end
        end
      end

      # X: MS1 drain and MS2 drain on one Metal1 track
      band_top = T::NMOS_BAND_FAR
      d.column_metal(pull.first, X_TRACK[0], PULL_Y)
      half = COLUMN_METAL / 2.0
      d.box(:metal1, pull.first - half, X_TRACK[0], lower[:ms2_drain] + half, X_TRACK[1])
      d.column_metal(lower[:ms2_drain], band_top, X_TRACK[1])
      d.text(:metal1_text, "X", lower[:ms2_drain], (X_TRACK[0] + X_TRACK[1]) / 2.0)

      # MS1 gate to VSS through a riser beyond the lower band
      clear = K.snap([lower[:right] + ACTIV_GAP, pull.first + COLUMN_METAL + METAL1_SPACE].max + COLUMN / 2.0)
      tie = [centre(pull_gate), clear].max
      raise "MS1 gate tie at #{tie} um leaves the MS1 gate" if tie + COLUMN / 2.0 > pull_gate[1]
      raise "MS1 gate tie at #{tie} um is within #{METAL1_SPACE} um of the PG riser" if pg_x - tie < COLUMN_METAL + METAL1_SPACE
      d.box(:gatpoly, tie - COLUMN / 2.0, PULL_CUT[0] - TAB_ENCLOSE,
            tie + COLUMN / 2.0, PULL_CUT[1] + TAB_ENCLOSE)
      d.contact(tie, *PULL_CUT, across: false)
      d.column_metal(tie, T::RAIL_WIDTH / 2.0, PULL_CUT[1])
    end

    # --- upper band: a dummy and the rest of M2 -----------------------------

    def self.draw_upper_band(d, links)
      fingers = M2_FINGERS - M2_LOWER
      band = K.snap(T::CELL_HEIGHT - T::NMOS_GATE_NEAR)
      device = K.nmos(d.layout, fingers * NMOS_FINGER, MIRROR_LENGTH, fingers)
      d.place(device, UPPER_LEFT, band, true)
      cols = columns(UPPER_LEFT, MIRROR_LENGTH, fingers)
      upper_gates = gates(UPPER_LEFT, MIRROR_LENGTH, fingers)
      pg = cols.each_index.select(&:even?).map { |i| cols[i] }
      s  = cols.each_index.select(&:odd?).map { |i| cols[i] }

      # S bus nearer the rail and PG bus past both ends of it
      s.each { |x| d.via1(x, S_UPPER_Y, vertical: false) }
      pg.each { |x| d.via1(x, PG_UPPER_Y, vertical: false) }
      d.horizontal_wire(s.min - reach_pad, s.max + reach_pad, S_UPPER_Y)
      d.horizontal_wire(pg.min - reach_pad, pg.max + reach_pad, PG_UPPER_Y)

      # VBN strap, out to the VBN poly past the links
      strap = [T.mirror_y(NMOS_STRAP[1]), T.mirror_y(NMOS_STRAP[0])]
      d.box(:gatpoly, upper_gates.first[0], strap[0], links[:vbn_x] + COLUMN / 2.0, strap[1])

      # dummy left of M2, every terminal on VSS, its columns out to the band
      # edge and its gate tab at the left end, clear of the outer strip's head
      dummy_left = K.snap(UPPER_LEFT - ACTIV_GAP - span(MIRROR_LENGTH, 1))
      d.place(K.nmos(d.layout, NMOS_FINGER, MIRROR_LENGTH, 1), dummy_left, band, true)
      ends = columns(dummy_left, MIRROR_LENGTH, 1)
      tab = [T.mirror_y(NMOS_TAB[1]), T.mirror_y(NMOS_TAB[0])]
      cut = [T.mirror_y(NMOS_CUT[1]), T.mirror_y(NMOS_CUT[0])]
      activ = K.snap(T::CELL_HEIGHT - T::NMOS_BAND_FAR)
      tie = K.snap(gates(dummy_left, MIRROR_LENGTH, 1).first[0] + COLUMN / 2.0)
      tie_gate(d, tie, ends.first, tab, cut, activ)
      ends.each { |x| d.column_metal(x, band, T::CELL_HEIGHT - T::RAIL_WIDTH / 2.0) }
      edge = K.snap(T::CELL_HEIGHT - T::NMOS_BAND_NEAR)
      activ_tab(d, ends.first, band, edge, open_left: true)
      activ_tab(d, ends.last, band, edge, open_right: true)

      { s: s, pg: pg, tab_right: K.snap(tie + COLUMN / 2.0),
        left: dummy_left, right: K.snap(UPPER_LEFT + span(MIRROR_LENGTH, fingers)) }
    end

    # --- rail crossings -----------------------------------------------------

    # Put XR3, XR4 and XR5 EXTB.b past the inner strip's end and the VBN
    # poly past them, and cut the VDD tap around the group
    def self.plan(width)
      _, start, length = STRIPS.last
      left = K.snap(start + length + EXTB_PAST + EXTB_SPACE)
      chain = K.snap(left + RPPD_SIDE)
      s_left = K.snap(chain + RPPD_WIDTH + CHAIN_APART)
      pg_left = K.snap(s_left + LINK_WIDTH + LINK_APART)
      vbn_x = K.snap(pg_left + LINK_WIDTH + RPPD_SIDE + SAL_CLEAR + COLUMN / 2.0)
      gap = [K.snap(left - SAL_CLEAR), K.snap(vbn_x + COLUMN / 2.0 + POLY_ACTIV)]

      # Keep the tap's last contact, because Activ with no contact is a net
      # of its own and fails NBL.e
      last = T.snap(width - T::SITE_WIDTH + T::TAP_CONTACT_X - K.rule("Cnt_c"))
      raise "VDD tap gap ends at #{gap[1]} um, past #{last} um, where the tap's last contact needs Activ" if gap[1] > last
      {
        left: left, chain_left: chain, s_left: s_left, pg_left: pg_left,
        s_x: K.snap(s_left + LINK_WIDTH / 2.0), pg_x: K.snap(pg_left + LINK_WIDTH / 2.0), vbn_x: vbn_x,
        head_below: K.snap(BODY_TOP - LINK_LENGTH - RPPD_NEAR), gaps: [gap],
      }
    end

    # Place an rppd along y, its body ending at BODY_TOP; return the head
    # Metal1 above and below the rail
    def self.rppd(d, left, width, length)
      bottom = K.snap(BODY_TOP - length)
      d.cell.insert(RBA::DCellInstArray.new(K.rppd(d.layout, width, length), RBA::DTrans.new(left, bottom)))
      inside = [K.snap(left + RPPD_INSET), K.snap(left + width - RPPD_INSET)]
      {
        above: [inside[0], K.snap(BODY_TOP + RPPD_NEAR), inside[1], K.snap(BODY_TOP + RPPD_FAR)],
        below: [inside[0], K.snap(bottom - RPPD_FAR), inside[1], K.snap(bottom - RPPD_NEAR)],
      }
    end

    # Draw XR3, XR4 and XR5 across the rail, VSS, S and PG onto their
    # heads, and VBN down from the upper strap in GatPoly
    def self.draw_links(d, lower, upper, links)
      chain = rppd(d, links[:chain_left], RPPD_WIDTH, RPPD_LENGTH)
      s = rppd(d, links[:s_left], LINK_WIDTH, LINK_LENGTH)
      rppd(d, links[:pg_left], LINK_WIDTH, LINK_LENGTH)
      below = K.snap(T::VDD_RAIL_Y - LINK_VIA)
      above = K.snap(T::VDD_RAIL_Y + LINK_VIA)
      [below, above].each do |y|
        half = [WIRE, VIA].max / 2.0
        next if %w[Metal2 Via1].all? { |layer| T.rail_band_clear?(layer, y - half, y + half) }
        raise "link via at y = #{y} um lies in the VDD rail band"
      end

      # VSS riser from XR3's lower head
      far = chain[:below]
      d.box(:metal1, far[0], T::RAIL_WIDTH / 2.0, K.snap(far[0] + VSS_RISER), far[3])

      # S from the lower M2 share up through XR4 to the upper S bus
      x = links[:s_x]
      d.horizontal_wire(lower[:s_right], x + WIRE / 2.0, S_LOWER_Y)
      d.vertical_wire(x, S_LOWER_Y, below)
      d.via1(x, below, vertical: false)
      d.via1(x, above, vertical: false)
      d.vertical_wire(x, above, S_UPPER_Y)
      d.horizontal_wire(upper[:s].max, x + WIRE / 2.0, S_UPPER_Y)
      d.text(:metal2_text, "S", x, S_UPPER_Y)

      # PG_UPPER from the upper PG bus down to XR5
      x = links[:pg_x]
      d.via1(x, above, vertical: false)
      d.vertical_wire(x, above, PG_UPPER_Y)
      d.horizontal_wire(*[upper[:pg].max, K.snap(x + WIRE / 2.0)].minmax, PG_UPPER_Y)

      # VBN poly onto a via stack on the rail
      x = links[:vbn_x]
      d.box(:gatpoly, x - COLUMN / 2.0, T::VBN_Y - CONTACT / 2.0 - TAB_ENCLOSE,
            x + COLUMN / 2.0, T.mirror_y(NMOS_STRAP[0]))
      d.box(:cont, x - CONTACT / 2.0, T::VBN_Y - CONTACT / 2.0, x + CONTACT / 2.0, T::VBN_Y + CONTACT / 2.0)
      side = VIA / 2.0 + VIA_SIDE
      d.box(:metal1, x - side, T::VBN_Y - PAD_WIDE / 2.0, x + side, T::VBN_Y + PAD_WIDE / 2.0)
      d.via1(x, T::VBN_Y)
      d.via2(x, T::VBN_Y)
      d.box(:metal2, x - reach_pad, T::VBN_Y - PAD_LENGTH / 2.0, x + reach_pad, T::VBN_Y + PAD_LENGTH / 2.0)

      { r2: chain[:above], s: s[:above] }
    end

    # --- rsil strips --------------------------------------------------------

    # Draw a strip along x; the PCell's far head lands at its left end
    def self.strip(d, bottom, start, length)
      device = K.rsil(d.layout, STRIP_WIDTH, length)
      turn = RBA::DTrans.new(RBA::DTrans::R90, K.snap(start + length), bottom)
      d.cell.insert(RBA::DCellInstArray.new(device, turn))
    end

    def self.heads(bottom, start, length)
      y = K.snap(bottom + STRIP_WIDTH / 2.0)
      middle = (HEAD_NEAR + HEAD_FAR) / 2.0
      { left: [K.snap(start - middle), y], right: [K.snap(start + length + middle), y] }
    end

    def self.head_box(x, bottom)
      half = (HEAD_FAR - HEAD_NEAR) / 2.0
      [K.snap(x - half), K.snap(bottom + HEAD_INSET), K.snap(x + half), K.snap(bottom + STRIP_WIDTH - HEAD_INSET)]
    end

    # Chain S, the outer strip, the inner strip, XR3 and VSS: the strips
    # turn at the left end, the outer strip's right head meets XR4's upper
    # head, and the inner strip's meets XR3's
    def self.draw_strips(d, width, upper, links, ends)
      STRIPS.each do |bottom, start, length|
        unless T.implant_clear?(T.snap(start - EXTB_PAST), T.snap(start + length + EXTB_PAST), width)
          raise "strip EXTBlock at y = #{bottom} um closer than #{T::IMPLANT_INSIDE} um to a cell side"
        end
        strip(d, bottom, start, length)
      end
      (first, first_y), (second, second_y) = STRIPS.map { |bottom, start, length| [heads(bottom, start, length), bottom] }
      check_strips(width, upper, links)

      # R1 turn, from the inner head up to the outer one
      outer = head_box(first[:left][0], first_y)
      inner = head_box(second[:left][0], second_y)
      bridge = K.snap(outer[1] + TURN_WIDTH)
      d.box(:metal1, inner[0], inner[1], inner[2], bridge)
      d.box(:metal1, [inner[0], outer[0]].min, outer[1], [inner[2], outer[2]].max, bridge)

      # R2 from the inner strip's right head onto XR3's upper head
      inner = head_box(second[:right][0], second_y)
      d.box(:metal1, inner[0], inner[1], ends[:r2][2], inner[3])

      # S from the outer strip's right head down to XR4's upper head
      outer = head_box(first[:right][0], first_y)
      s = ends[:s]
      d.box(:metal1, s[0], s[1], s[2], S_RUN[1])
      d.box(:metal1, s[0], S_RUN[0], outer[2], S_RUN[1])
      d.box(:metal1, outer[0], S_RUN[0], outer[2], outer[1])
    end

    # Keep the strips clear of nBuLay's ends, the dummy's tab, the rppd
    # group and the VBN poly
    def self.check_strips(width, upper, links)
      (outer_y, outer_start, outer_length), (_, inner_start, inner_length) = STRIPS
      tooth = NBL_INSET + NBL_TOOTH
      unless inner_start >= tooth && inner_start + inner_length <= T.snap(width - tooth)
        raise "inner strip ends within #{NBL_TOOTH} um of nBuLay's ends"
      end
      apart = T.snap(outer_start - HEAD_POLY - upper[:tab_right])
      raise "outer strip head #{apart} um from the dummy's gate tab, under #{POLY_SPACE} um" if apart < POLY_SPACE
      apart = T.snap(outer_y - STRIP_SIDE - (BODY_TOP + RPPD_PAST))
      raise "outer strip EXTBlock #{apart} um above the rppd group's, under #{EXTB_SPACE} um" if apart < EXTB_SPACE
      apart = T.snap(links[:vbn_x] - COLUMN / 2.0 - (outer_start + outer_length + HEAD_POLY))
      raise "outer strip head #{apart} um from the VBN poly, under #{POLY_SPACE} um" if apart < POLY_SPACE
    end

    # --- cell ---------------------------------------------------------------

    def self.build
      layout = K.new_layout
      cell = layout.create_cell("bias_ref")
      links = plan(T.width_for_sites(SITES))
      width = T.draw(layout, cell, SITES, vdd_gaps: links[:gaps])
      d = Drawing.new(layout, cell)

      lower = draw_lower_band(d)
      upper = draw_upper_band(d, links)
      draw_pair(d, lower, links)
      ends = draw_links(d, lower, upper, links)
      draw_strips(d, width, upper, links, ends)

      # NMOS Activ from the sides
      first = [ARRAY_LEFT, upper[:left]].min
      last = [lower[:right], upper[:right]].max
      unless first >= ACTIV_INSIDE && last <= T.snap(width - ACTIV_INSIDE)
        raise "NMOS Activ from #{first} to #{last} um comes within #{ACTIV_INSIDE} um of a cell side"
      end
      crossings = [
        [K.snap(links[:chain_left] + RPPD_WIDTH / 2.0), "R2 to VSS in XR3"],
        [links[:s_x],                                   "S in XR4"],
        [links[:pg_x],                                  "PG in XR5"],
        [links[:vbn_x],                                 "VBN in GatPoly"],
      ]
      [layout, cell, crossings]
    end

    def self.write(path)
      layout, cell, crossings = build
      layout.write(path)
      length = STRIPS.sum { |_, _, l| l }
      listed = crossings.sort.map { |x, net| "#{net} at x = #{format('%.2f', x)}" }.join(", ")
      puts "bias_ref: cell #{T.width_for_sites(SITES)} x #{T::CELL_HEIGHT} um, rsil #{format('%.1f', length)} um " \
           "in #{STRIPS.size} strips, rppd #{RPPD_WIDTH} x #{RPPD_LENGTH} um, under VDD: #{listed} -> #{path}"
      cell
    end

  end
end

Perivolt::BiasRef.write($output || "build/gds/bias_ref.gds")
