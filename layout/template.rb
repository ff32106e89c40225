# encoding: utf-8
# ---------------------------------------------------------------------------
# template.rb: Perivolt double-height row template numbers
# ---------------------------------------------------------------------------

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

    # --- tracks and pins ----------------------------------------------------

    TRACK_LAYERS    = %w[Metal1 Metal3].freeze
    TRACK_PITCH     = 0.42
    TRACKS_PER_SLOT = 18

    # Give VBN and the reserved track as y, because their track numbers
    # count upwards from the centre line while P signal tracks count downwards
    VBN_LAYER       = "Metal3"
    VBN_WIDTH       = 0.30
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

  end
end
