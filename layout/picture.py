import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing, with their colours
LAYERS = [
    ((64, 20), 0x4a7a4a, 'nwell'),
    ((65, 20), 0x2e8b57, 'diff'),
    ((65, 44), 0x6b8e23, 'tap'),
    ((66, 20), 0xd0312d, 'poly'),
    ((67, 20), 0x8a2be2, 'li'),
    ((68, 20), 0x1f77b4, 'met1'),
    ((69, 20), 0xff7f0e, 'met2'),
    ((70, 20), 0x17becf, 'met3'),
    ((71, 20), 0xbcbd22, 'met4'),
    ((89, 44), 0x7f7f7f, 'capm'),
]


def main():
    parser = argparse.ArgumentParser(description='picture of a built GDS')
    parser.add_argument('gds')
    parser.add_argument('png')
    parser.add_argument('--width', type=int, default=1200)
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        raise SystemExit(f'{arguments.gds} is not built')

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    index = view.load_layout(arguments.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f'{layer}/{datatype}@{index + 1}'
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if layer in (64, 71, 89) else 0
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(arguments.png, arguments.width, height)
    print(f'wrote {arguments.png} from {arguments.gds}')


if __name__ == '__main__':
    main()
