import json
from pathlib import Path

import pytest

from benches.characterise import FIT_SOURCES, fit_sources
from benches.logic import FITS
from model.fit import Fit

ROOT = Path(__file__).resolve().parent.parent


# the committed fits that the logic bench runs around

@pytest.mark.parametrize('corner', sorted(FITS))
def test_committed_fit_is_made_from_the_current_sources(corner):
    data = json.loads(FITS[corner].read_text())
    digest, names = fit_sources()
    assert data['generated'] == f'by make fits at corner {corner}'
    assert data['corner'] == corner
    assert data['made_from']['files'] == names, 'the fit names other sources than make fits reads today'
    assert data['made_from']['digest'] == digest, \
        f'fit_{corner}.json is stale: the blocks, the layout script or the characterisation changed since make fits'


@pytest.mark.parametrize('corner', sorted(FITS))
def test_committed_fit_has_the_drawn_cell_transfer(corner):
    fit = Fit.load(FITS[corner])
    assert fit.transfer_measured, 'the fit has no measured detector transfer'


def test_logic_bench_runs_around_tt_ss_and_ff():
    assert sorted(FITS) == ['ff', 'ss', 'tt']
    assert all(path.is_file() for path in FITS.values())


# the digest of what a fit is made from

def sources_tree(tmp_path):
    (tmp_path / 'blocks').mkdir()
    (tmp_path / 'blocks' / 'a.spice').write_text('* a\n')
    (tmp_path / 'blocks' / 'b.spice').write_text('* b\n')
    (tmp_path / 'layout.py').write_text('# layout\n')
    return ('blocks/*.spice', 'layout.py')


def test_digest_names_every_source_in_order(tmp_path):
    patterns = sources_tree(tmp_path)
    digest, names = fit_sources(tmp_path, patterns)
    assert names == ['blocks/a.spice', 'blocks/b.spice', 'layout.py']
    assert len(digest) == 32 and int(digest, 16) >= 0


def test_digest_moves_with_a_changed_source(tmp_path):
    patterns = sources_tree(tmp_path)
    before, _ = fit_sources(tmp_path, patterns)
    (tmp_path / 'blocks' / 'b.spice').write_text('* b, one size changed\n')
    after, _ = fit_sources(tmp_path, patterns)
    assert after != before


def test_digest_moves_with_a_renamed_source(tmp_path):
    patterns = sources_tree(tmp_path)
    before, _ = fit_sources(tmp_path, patterns)
    (tmp_path / 'blocks' / 'b.spice').rename(tmp_path / 'blocks' / 'c.spice')
    after, names = fit_sources(tmp_path, patterns)
    assert after != before and names[1] == 'blocks/c.spice'


def test_digest_fails_on_a_missing_source(tmp_path):
    patterns = sources_tree(tmp_path)
    (tmp_path / 'layout.py').unlink()
    with pytest.raises(ValueError, match='layout.py'):
        fit_sources(tmp_path, patterns)


def test_digest_covers_the_layout_script_and_the_characterisation():
    assert 'layout/pfdcp.py' in FIT_SOURCES and 'blocks/*.spice' in FIT_SOURCES
    assert 'benches/characterise.py' in FIT_SOURCES and 'aurtx/characterise.py' in FIT_SOURCES
