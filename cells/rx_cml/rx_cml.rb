# encoding: utf-8
# ---------------------------------------------------------------------------
# rx_cml.rb: CML input buffer on the row template
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "../../layout/template"
require_relative "../../layout/rows"

module Perivolt
  module RxCml

    K = Perivolt::Kit
    T = Perivolt::Template

    include Perivolt::Rows
    extend Perivolt::Rows

    SITES = 82

    # --- devices (um) -------------------------------------------------------

    PAIR_LENGTH  = 0.5    # XMA, XMB and their dummies
    PAIR_FINGERS = 5
    TAIL_LENGTH  = 3.5    # XMTA, XMTB
    TAIL_FINGERS = 8
    LOAD_WIDTH   = 1.0    # XRA, XRB
    LOAD_LENGTH  = 14.0

    # --- rppd loads (um) ----------------------------------------------------

    # Keep the body's top where term_d100 has it, pSD 0.22 um below the VDD
    # tap's Activ. The rppd PCell draws no RES, so the derived nBuLay keeps
    # its shape over the body.
    LOAD_TOP     = 3.23
    HEAD_NEAR    = 0.13   # PCell head Metal1 past the body end
    HEAD_FAR     = 0.43
    HEAD_INSET   = 0.02
    IMPLANT_PAST = 0.61   # PCell pSD and EXTBlock past the body end

    # --- TAIL link under the VDD rail (um) ----------------------------------

    # Centre the body on the rail, so that each head's Via1 and Metal2 keep
    # the rail band and the head Metal1 keeps M1.b from the rail
    LINK_WIDTH   = 10.0   # XRT
    LINK_LENGTH  = 0.9
    LINK_RISERS  = 4      # Metal2 risers from each head down to its TAIL bus
    SIDE_PAST    = 0.20   # PCell SalBlock and EXTBlock past the body sides
    SALBLOCK_GAP = K.rule("Sal_d")
    EXTBLOCK_GAP = K.rule("EXTB_b")
    POLY_GAP     = K.rule("Gat_d")

    # --- wiring -------------------------------------------------------------

    INPUT_TRACK  = 5
    TAIL_TRACK   = 6
    OUTPUT_TRACK = 7
    INPUT_GATE   = 2      # the middle pair gate holds the input tab
    INPUT_PAD    = 0.30   # Metal1 area (M1.d) over the input tab, M1.b from the columns
    VBN_GATE     = 5      # tail gate under the VBN riser and crossing

    # --- one half -----------------------------------------------------------

    # Draw the P half in the lower band and the lower half of the NWell band:
    # a dummy, the pair device, a dummy sharing the tail's first source, the
    # tail and the load. Drawn through a flip, it gives the N half.
    def self.draw_half(d, input, output)
      layout = d.layout
      band = T::NMOS_GATE_NEAR
      top = T::NMOS_BAND_FAR
      rail = T::RAIL_WIDTH / 2.0

      # places along the band
      left_dummy  = ACTIV_INSIDE
      pair_left   = K.snap(left_dummy + span(PAIR_LENGTH, 1) + ACTIV_GAP)
      right_dummy = K.snap(pair_left + span(PAIR_LENGTH, PAIR_FINGERS) + ACTIV_GAP)
      tail_left   = K.snap(right_dummy + pitch(PAIR_LENGTH))

      # devices
      dummy = K.nmos(layout, NMOS_FINGER, PAIR_LENGTH, 1)
      d.place(dummy, left_dummy, band)
      d.place(K.nmos(layout, PAIR_FINGERS * NMOS_FINGER, PAIR_LENGTH, PAIR_FINGERS), pair_left, band)
      d.place(dummy, right_dummy, band)
      d.place(K.nmos(layout, TAIL_FINGERS * NMOS_FINGER, TAIL_LENGTH, TAIL_FINGERS), tail_left, band)

      pair = columns(pair_left, PAIR_LENGTH, PAIR_FINGERS)
      pair_gates = gates(pair_left, PAIR_LENGTH, PAIR_FINGERS)
      tail = columns(tail_left, TAIL_LENGTH, TAIL_FINGERS)
      tail_gates = gates(tail_left, TAIL_LENGTH, TAIL_FINGERS)
      drains  = pair.each_index.select(&:even?).map { |i| pair[i] }
      sources = pair.each_index.select(&:odd?).map { |i| pair[i] }
      tail_drains  = tail.each_index.select(&:odd?).map { |i| tail[i] }
      tail_sources = tail.each_index.select(&:even?).map { |i| tail[i] }

      # dummies, gates tied to their outer columns, every column on VSS
      left_ends = columns(left_dummy, PAIR_LENGTH, 1)
      right_ends = columns(right_dummy, PAIR_LENGTH, 1)
      tie_gate(d, centre(gates(left_dummy, PAIR_LENGTH, 1).first), left_ends.first, NMOS_TAB, NMOS_CUT, top)
      tie_gate(d, centre(gates(right_dummy, PAIR_LENGTH, 1).first), right_ends.last, NMOS_TAB, NMOS_CUT, top)
      (left_ends + right_ends + tail_sources).uniq.each { |x| d.column_metal(x, rail, band) }

      # output bus over the pair drains, its pin at the left end
      output_y = T.track_y(OUTPUT_TRACK)
      drains.each { |x| d.via1(x, output_y, vertical: false) }
      bus = [K.snap(drains.min - reach_pad), K.snap(drains.max + reach_pad)]
      d.horizontal_wire(bus[0], bus[1], output_y)
      pin(d, output, bus[0], output_y)

      # TAIL bus from the pair sources to the tail drains
      tail_y = T.track_y(TAIL_TRACK)
      (sources + tail_drains).each { |x| d.via1(x, tail_y, vertical: false) }
      d.horizontal_wire(K.snap(sources.min - reach_pad), K.snap(tail_drains.max + reach_pad), tail_y)

      # input strap, tab and pin centred over the middle gate
      input_y = T.track_y(INPUT_TRACK)
      d.box(:gatpoly, pair_gates.first[0], NMOS_STRAP[0], pair_gates.last[1], NMOS_STRAP[1])
      x = centre(pair_gates[INPUT_GATE])
      d.box(:gatpoly, x - COLUMN / 2.0, NMOS_TAB[0], x + COLUMN / 2.0, NMOS_TAB[1])
      d.contact(x, *NMOS_CUT, across: false)
      d.box(:metal1, x - INPUT_PAD / 2.0, NMOS_CUT[0] - CONTACT_CAP, x + INPUT_PAD / 2.0, input_y + reach_pad)
      d.via1(x, input_y, vertical: false)
      pin(d, input, K.snap(x - PIN_LENGTH / 2.0), input_y)

      # tail strap, with a tab at one gate for VBN
      d.box(:gatpoly, tail_gates.first[0], NMOS_STRAP[0], tail_gates.last[1], NMOS_STRAP[1])
      vbn_x = centre(tail_gates[VBN_GATE])
      d.box(:gatpoly, vbn_x - COLUMN / 2.0, NMOS_TAB[0], vbn_x + COLUMN / 2.0, NMOS_TAB[1])

      # load from the first drain column up to the VDD rail
      load_left = K.snap(drains.first + (HEAD_NEAR + HEAD_FAR) / 2.0)
      head_y = draw_load(d, load_left)
      d.via1(drains.first, head_y)
      d.vertical_wire(drains.first, output_y, head_y)

      { vbn_x: vbn_x, tail_y: tail_y, load_left: load_left,
        left: left_dummy, right: K.snap(tail_left + span(TAIL_LENGTH, TAIL_FINGERS)) }
    end

    # Mark the first PIN_LENGTH of a Metal2 wire as the pin
    def self.pin(d, name, left, y)
      right = K.snap(left + PIN_LENGTH)
      d.horizontal_wire(left, right, y)
      d.box(:metal2_pin, left, y - WIRE / 2.0, right, y + WIRE / 2.0)
      d.text(:metal2_text, name, (left + right) / 2.0, y)
    end

    # Draw the body along x; the PCell's far head lands at its left end.
    # Return the y of the heads' centre.
    def self.draw_load(d, left)
      bottom = K.snap(LOAD_TOP - LOAD_WIDTH)
      device = K.rppd(d.layout, LOAD_WIDTH, LOAD_LENGTH)
      d.insert(device, RBA::DTrans.new(RBA::DTrans::R90, K.snap(left + LOAD_LENGTH), bottom))

      # VDD head to the rail
      right = K.snap(left + LOAD_LENGTH)
      d.box(:metal1, right + HEAD_NEAR, bottom + HEAD_INSET, right + HEAD_FAR,
            T::VDD_RAIL_Y - T::RAIL_WIDTH / 2.0)
      K.snap(bottom + LOAD_WIDTH / 2.0)
    end

    # Draw the TAIL link's body across the VDD rail
    def self.draw_link(d, left)
      device = K.rppd(d.layout, LINK_WIDTH, LINK_LENGTH)
      d.insert(device, RBA::DTrans.new(left, K.snap(T::VDD_RAIL_Y - LINK_LENGTH / 2.0)))
    end

    # Via1 and Metal2 risers from the link's head below the rail down to
    # the TAIL bus. Drawn through a flip, they serve the head above.
    def self.draw_risers(d, left, bus_y)
      head_y = K.snap(T::VDD_RAIL_Y - LINK_LENGTH / 2.0 - (HEAD_NEAR + HEAD_FAR) / 2.0)
      (0...LINK_RISERS).each do |i|
        x = K.snap(left + (i + 0.5) * LINK_WIDTH / LINK_RISERS)
        d.via1(x, head_y)
        d.vertical_wire(x, bus_y, head_y)
      end
    end

    # --- cell ---------------------------------------------------------------

    def self.build
      layout = K.new_layout
      cell = layout.create_cell("rx_cml")
      width = T.width_for_sites(SITES)
      lower = Drawing.new(layout, cell)
      upper = Drawing.new(layout, cell, RBA::DTrans.new(RBA::DTrans::M0, 0, T::CELL_HEIGHT))

      half = draw_half(lower, "A", "Y_N")
      draw_half(upper, "A_N", "Y")

      # VBN from the rail to the lower tail strap
      x = half[:vbn_x]
      lower.contact(x, *NMOS_CUT, across: false)
      hold(lower, x)
      lower.vertical_wire(x, STUB_Y, T::VBN_Y)
      lower.via2(x, T::VBN_Y)

      # VBN on to the upper tail strap in GatPoly, through a tap gap
      lower.box(:gatpoly, x - COLUMN / 2.0, NMOS_TAB[0], x + COLUMN / 2.0, T.mirror_y(NMOS_TAB[0]))
      vbn_gap = [K.snap(x - COLUMN / 2.0 - POLY_GAP), K.snap(x + COLUMN / 2.0 + POLY_GAP)]

      # TAIL link beside the load, its EXTBlock EXTB.b from the load's
      load_right = K.snap(half[:load_left] + LOAD_LENGTH + IMPLANT_PAST)
      link_left = K.snap(load_right + EXTBLOCK_GAP + SIDE_PAST)
      link_right = K.snap(link_left + LINK_WIDTH)
      draw_link(lower, link_left)
      [[lower, "TAIL"], [upper, "TAIL_N"]].each do |d, net|
        draw_risers(d, link_left, half[:tail_y])
        d.text(:metal2_text, net, link_left, half[:tail_y])
      end
      link_gap = [K.snap(link_left - SIDE_PAST - SALBLOCK_GAP), K.snap(link_right + SIDE_PAST + SALBLOCK_GAP)]

      # template, with the VDD tap open under both crossings
      T.draw(layout, cell, SITES, vdd_gaps: [link_gap, vbn_gap])

      # implants and Activ from the sides
      left = K.snap(half[:load_left] - IMPLANT_PAST)
      right = K.snap(link_right + SIDE_PAST)
      unless T.implant_clear?(left, right, width)
        raise "implants from #{left} to #{right} um closer than #{T::IMPLANT_INSIDE} um to a cell side"
      end
      unless half[:left] >= ACTIV_INSIDE && half[:right] <= T.snap(width - ACTIV_INSIDE)
        raise "NMOS Activ from #{half[:left]} to #{half[:right]} um comes within #{ACTIV_INSIDE} um of a cell side"
      end
      crossings = [["TAIL", "rppd #{LINK_WIDTH} x #{LINK_LENGTH} um", link_left, link_right],
                   ["VBN", "GatPoly #{COLUMN} um", K.snap(x - COLUMN / 2.0), K.snap(x + COLUMN / 2.0)]]
      [layout, cell, crossings]
    end

    def self.write(path)
      layout, cell, crossings = build
      layout.write(path)
      listed = crossings.map do |net, kind, left, right|
        "#{net} in #{kind} at x = #{format('%.2f', left)} to #{format('%.2f', right)}"
      end
      puts "rx_cml: cell #{T.width_for_sites(SITES)} x #{T::CELL_HEIGHT} um, " \
           "across VDD: #{listed.join(', ')} -> #{path}"
      cell
    end

  end
end

Perivolt::RxCml.write($output || "build/gds/rx_cml.gds")
