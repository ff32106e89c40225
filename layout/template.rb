# encoding: utf-8
# ---------------------------------------------------------------------------
# template.rb: Perivolt double-height row template
# ---------------------------------------------------------------------------

require_relative "kit"

module Perivolt
  module Template

    # --- site and rows ------------------------------------------------------

    SITE_NAME       = "PerivoltSlot"
    SITE_CLASS      = "CORE"
    SITE_SYMMETRY   = "X Y"
    SITE_WIDTH      = 0.48
    CELL_HEIGHT     = 7.56
    KIT_ROW_HEIGHT  = 3.78

    # --- rails and wells ----------------------------------------------------

    RAIL_LAYER      = "Metal1"
    RAIL_WIDTH      = 0.44
    VSS_RAIL_Y      = [0.0, CELL_HEIGHT].freeze
    VDD_RAIL_Y      = KIT_ROW_HEIGHT

    NWELL_BOTTOM    = 1.74
    NWELL_TOP       = 5.82
    NWELL_OVERHANG  = 0.24

    # Copy the kit cells' tap pattern of one contact a site and implant
    # 0.07 um past each side, which abuts them without CntB and Cnt.b faults
    TAP_ACTIV_HALF   = 0.15
    TAP_IMPLANT_HALF = 0.18
    TAP_IMPLANT_PAST = 0.07
    TAP_CONTACT_X    = 0.16

    # --- tracks and pins ----------------------------------------------------

    TRACK_LAYERS    = %w[Metal1 Metal3].freeze
    TRACK_PITCH     = 0.42
    TRACKS_PER_SLOT = 18

    # Give VBN and the reserved track as y, because their track numbers
    # count upwards from the centre line while P signal tracks count downwards
    VBN_LAYER       = "Metal3"
    VBN_WIDTH       = 0.20
    VBN_Y           = 2.94
    RESERVED_Y      = 4.62

    SIGNAL_LAYER    = "Metal3"
    SIGNAL_TRACKS   = (3..7)
    PIN_LAYER       = "Metal2"

    # --- bands --------------------------------------------------------------

    RAIL_BAND_LAYERS = %w[Metal2 Metal3 Metal4 Metal5].freeze
    RAIL_BAND_CLEAR  = 0.50

    NMOS_BAND_NEAR   = 0.40
    NMOS_BAND_FAR    = 1.43

    # Start NMOS gates here, because pSD.j keeps an NFET gate 0.30 um from
    # the tap's pSD. Only source and drain Activ reach NMOS_BAND_NEAR.
    NMOS_GATE_NEAR   = 0.48

    # Keep pSD and EXTBlock this far inside each side, because the pSD of
    # sg13g2_decap_4 reaches 0.16 um past its left side and that of
    # sg13g2_dfrbp_1 0.08 um past its right side, and pSD.b and EXTB.c
    # need 0.31
    IMPLANT_INSIDE   = 0.47

    # --- helpers ------------------------------------------------------------

    module_function

    # Round to the 1 nm database grid so that sums of 0.42 compare equal
    def snap(value)
      value.round(3)
    end

    def track_y(k)
      unless SIGNAL_TRACKS.include?(k)
        raise ArgumentError, "P signal track #{k} is outside #{SIGNAL_TRACKS}"
      end
      snap(VDD_RAIL_Y - k * TRACK_PITCH)
    end

    def mirror_y(y)
      snap(2 * VDD_RAIL_Y - y)
    end

    def grid_y(index)
      unless (0...TRACKS_PER_SLOT).include?(index)
        raise ArgumentError, "track #{index} is outside the slot"
      end
      snap(index * TRACK_PITCH)
    end

    def rail_y
      (VSS_RAIL_Y + [VDD_RAIL_Y]).sort
    end

    def nmos_bands
      VSS_RAIL_Y.map do |rail|
        near = rail.zero? ? NMOS_BAND_NEAR : -NMOS_BAND_NEAR
        far  = rail.zero? ? NMOS_BAND_FAR  : -NMOS_BAND_FAR
        [snap(rail + near), snap(rail + far)].sort
      end
    end

    def implant_clear?(left, right, width)
      left >= snap(IMPLANT_INSIDE) && right <= snap(width - IMPLANT_INSIDE)
    end

    def rail_band_clear?(bottom, top)
      rail_y.all? do |rail|
        top <= snap(rail - RAIL_BAND_CLEAR) || bottom >= snap(rail + RAIL_BAND_CLEAR)
      end
    end

    def width_for_sites(count)
      unless count.is_a?(Integer) && count > 0
        raise ArgumentError, "site count #{count.inspect} is not a positive whole number"
      end
      snap(count * SITE_WIDTH)
    end

    # Compare in nanometres, since 0.48 has no exact binary form
    def check_width(width)
      width_nm = (width * 1000).round
      site_nm  = (SITE_WIDTH * 1000).round
      off_grid = (width * 1000 - width_nm).abs > 1e-6
      if off_grid || width_nm <= 0 || width_nm % site_nm != 0
        raise ArgumentError, "cell width #{width} um is not a whole number of #{SITE_WIDTH} um sites"
      end
      width_nm / site_nm
    end

    # --- drawing ------------------------------------------------------------

    # Draw the parts that every row cell shares: rails, well, taps, VBN and
    # the outline. The cell draws its own devices and signal pins.
    def draw(layout, cell, sites)
      width = width_for_sites(sites)
      layer = ->(key) { Perivolt::Kit.layer(layout, key) }
      kit = Perivolt::Kit

      # rails and their pins
      half = RAIL_WIDTH / 2.0
      rails = VSS_RAIL_Y.map { |y| ["VSS", y] } + [["VDD", VDD_RAIL_Y]]
      rails.each do |net, y|
        area = RBA::DBox.new(0, y - half, width, y + half)
        cell.shapes(layer.(:metal1)).insert(area)
        cell.shapes(layer.(:metal1_pin)).insert(area)
        kit.label(cell, layer.(:metal1_text), net, snap(width / 2.0), y)
      end

      # NWell band
      kit.box(cell, layer.(:nwell), -NWELL_OVERHANG, NWELL_BOTTOM, snap(width + NWELL_OVERHANG), NWELL_TOP)

      # taps: substrate under VSS, well under VDD
      contacts = (0...sites).map { |site| snap(TAP_CONTACT_X + site * SITE_WIDTH + kit::CONT_SIZE / 2.0) }
      rail_y.each do |y|
        kit.box(cell, layer.(:activ), 0, snap(y - TAP_ACTIV_HALF), width, snap(y + TAP_ACTIV_HALF))
        contacts.each { |x| kit.square(cell, layer.(:cont), x, y, kit::CONT_SIZE) }
      end
      VSS_RAIL_Y.each do |y|
        kit.box(cell, layer.(:psd), -TAP_IMPLANT_PAST, snap(y - TAP_IMPLANT_HALF),
                snap(width + TAP_IMPLANT_PAST), snap(y + TAP_IMPLANT_HALF))
      end

      # VBN rail, a pin at both sides
      vbn = RBA::DBox.new(0, snap(VBN_Y - VBN_WIDTH / 2.0), width, snap(VBN_Y + VBN_WIDTH / 2.0))
      cell.shapes(layer.(:metal3)).insert(vbn)
      cell.shapes(layer.(:metal3_pin)).insert(vbn)
      kit.label(cell, layer.(:metal3_text), "VBN", snap(width / 2.0), VBN_Y)

      # outline
      kit.box(cell, layer.(:boundary), 0, 0, width, CELL_HEIGHT)
      width
    end

  end
end
